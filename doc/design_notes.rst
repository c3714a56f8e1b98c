Design notes
============

These notes keep each design failure met while the first cut of the channel was built, with its cause and its fix. Figures are from the schematic netlists. A figure marked "sign-off run" comes from ``signoff run signoff/fusrec.toml``; a figure marked "review run" comes from ``make review`` (the configuration in benches/review); a figure marked "block run" comes from a run of one block made while it was built, which is not kept as a bench.

gmin
----

ngspice adds gmin times the junction voltage to every junction current, and at its default of 1e-12 S that is many times the current the pseudo-resistor carries. The gain bench at tt, 37 C and code 7 was run once with gmin = 1e-15 and once with 1e-12 (review run, gmin and gmin_default benches):

.. list-table::
   :header-rows: 1

   * - Figure
     - gmin 1e-15
     - gmin 1e-12
   * - Lower corner
     - 1.211 Hz
     - 6.923 Hz
   * - Gain at 1 kHz
     - 39.531 dB
     - 39.529 dB
   * - lout - inn
     - 0.0013 mV
     - -0.0001 mV
   * - vpr
     - 0.591 V
     - 0.572 V

The default gmin puts a conductance in parallel with the pseudo-resistor that moves the lower corner by a factor of 5.7, while the gain and the operating point hardly change, so the error is easy to miss. Every run of the project sets gmin = 1e-15 through the sign-off configuration.

Input pair headroom at the slow corner
--------------------------------------

The OTA's input pair first had L = 0.25 um. At ss, 1.62 V, 0 C its V_SG at 4 uA was 0.687 V, and at L = 0.2 um it was 0.640 V, both above the 0.6 V that leaves the tail its headroom under ref. The cause is the threshold of pfet_01v8, which rises quickly with channel length in this range. The pair now has L = 0.18 um and W = 1120 um in 112 fingers, which gives 0.591 V (block run at slow). The review run's headroom table gives the figure for the whole channel.

Reset-loop phase margin
-----------------------

With rst closed during a stimulus, ain is driven by the hold buffer instead of the electrode, and the LNA's feedback factor rises from C2 / (C1 + C2) towards one. The loop then had 48 degrees of phase margin at tt (stability bench on that netlist), below the specification's 60 degrees. A reset switch of half the width barely changed it, because the OTA's own output pole sets the margin. A 3.6 pF MIM capacitor (42 um x 42 um) on lout lowers the loop's crossover, and the worst margin of the loop is now 81.9 degrees at tt, 66.1 degrees at slow and 82.0 degrees at fast (sign-off run, stability bench).

Power-down current
------------------

The first power-down run drew 269 nA at the fast corner against the 100 nA limit (pd bench on that netlist). The inverters and switch drivers had L = 0.15 um, and each leaked about 54 nA at ff and 70 C through its off device (block run). Every driver that stays powered in power-down now has L = 0.5 um, and the channel draws 0.176 nA at the fast corner (sign-off run, pd bench).

Wake and the output in power-down
---------------------------------

The first wake run settled 4.9 mV away from the recording level (wake bench on that netlist). In power-down the follower's 7 nA source was off while its path to vss was not, so out fell to about 0 V, and at wake the 7 nA source had to slew out and both 2 pF loads back up by more than 1 V. The output stage now has a pd input: in power-down it opens the follower's path to vss and holds out at vdd through a small PMOS, so at wake out only has to fall by about 0.4 V, which the follower does quickly. lout is clamped to ref by a transmission gate in the lna while pd is high, so the follower's gate starts from its recording level. Holding lout at vdd instead was rejected, because C1 then has to slew back through the OTA, which takes about 7 ms; no bench of this option is kept. The wake figure is now 13.9 uV at tt, 10.1 uV at slow and 23.4 uV at fast (sign-off run, wake bench).

In ngspice the power-down operating point of the whole channel at the slow corner converges only through the transient fallback, which signoff notes for the wake bench. The output stage alone converges once lout is defined. The cause is not found yet, and the note stays open until it is.

The kit's pfet_01v8 model has no n-well-to-substrate diode, so the wells on lout and out leak nothing to the substrate in simulation. Both nodes are driven in power-down (lout by the clamp to ref, out by the PMOS to vdd), so a well leakage of the size the kit's parasitic diodes suggest only loads those switches.

Trim DAC current and the replica
--------------------------------

The plan asked for at least 55 pA from the DAC at code 7, with a replica K = 400 times the pseudo-resistor device. In the kit's models the pseudo-resistor's W = 1 um devices have about 70 mV lower threshold magnitude than 10 um fingers, so they conduct about 13.5 times more per um of width at the same V_SG (block run), and the saturated replica gains again through DIBL over devices at V_DS = 0. With a 1940 um replica at L = 1 um, 1 Hz sits at code 3 to 7 at 37 C (sign-off run, trim bench) and I_DAC at code 7 is 12.8 pA at tt, 11.6 pA at slow and 14.2 pA at fast (review run, operating bench), not 55 pA. Reaching 55 pA would need a replica about five times wider, whose drain leakage grows in proportion. The aim behind the 55 pA, that leakage into vpr stays under 1 LSB at 70 C, is met in another way: a p+ junction in its own n-well on vpr leaks out of vpr as the replica's drain leaks in, and the net leakage is 0.16 to 0.18 LSB at 70 C at code 7 (block run). The 55 pA figure of the plan stays on the pending list.

An R-2R ladder for the DAC was tried first and dropped, because its junctions leaked more than an LSB at 70 C. The DAC's output diodes were first W = 0.42 um at L = 20 um, with which the operating point at the slow corner did not converge; at W = 0.6 um it does.

Hold buffer offset on the electrode
-----------------------------------

The first hold buffer was a unity-gain follower of the level on C_H. Its offset (-1.0 mV at tt without mismatch, several millivolts with it) and the S/H pedestal were left on the electrode by every restore. The electrode then relaxes with its 0.2 s time constant, and the 1 Hz high-pass passes most of that relaxation. The residual at 1.0 ms was only 16.6 uV, but the output error peaked at 365 uV input-referred 195 ms after the stimulus and passed 200 uV at 49.5 ms. At 100 Hz each restore added the same error, the electrode walked to about 21 times it, and the residual at 1.0 ms reached 830 uV to 860 uV. These figures come from the drift and train benches at tt on the follower design.

The buffer is now auto-zeroed by flipping C_H around it. While tracking, the buffer runs at unity gain with its non-inverting input on ref, and C_H sits between elec and the buffer's inverting input, so it stores the electrode level less ref and the offset. The switch across the buffer opens first and takes the sample, and 20 ns to 65 ns later (block runs of the delay chain at the three corners) a slow inverter moves C_H's other plate from elec to the buffer's output. The loop then returns the inverting input to ref plus the offset, and the output equals the sampled level with the offset and the parasitics of the sampled node cancelled. The restore error is now 0.022 mV at tt and 0.14 mV at fast, set by the sampling switch's charge, and the rows for drift after one stimulus and for a 100 Hz train are met at every corner (sign-off run, drift and train benches).

In the first slot of a blank the flipped buffer drives only its own parasitics. The stability bench first gave 56.7 degrees at slow for that state, but that bench had no DC path on the sampled node, whose operating point then came from ngspice's transient fallback and was not the hold state's. A fixed capacitor on the buffer's output cost the LNA's reset loop 4 degrees (stability bench on that netlist), because that loop sees the buffer through C1, so a 1.2 pF MIM capacitor is switched onto the output only while drive is low. With the switched capacitor the worst margin of the buffer is 71.1 degrees at tt, 80.9 degrees at slow and 70.4 degrees at fast (sign-off run). The bench now ties the sampled node to the buffer's output through 1 TOhm, which sets its operating point as at the sampling instant and is invisible against C_H above a few hertz.

The buffer's gain is about 41 dB at slow (block run), so the restore keeps an error of the electrode's distance from ref divided by that gain. The electrode model rests at ref and no bench shows the term yet. A 100 mV electrode offset would leave about 1 mV per restore by estimate, and the case stands on the pending list.

Lower corner at 70 C
--------------------

With the 37 C code the lower corner at 70 C is 7.9 Hz to 9.1 Hz, outside the 0.3 Hz to 3 Hz of the stretch row (sign-off run). The p+ diffusions on inn sit in the n-well on lout at zero bias, and each one's junction conductance is about 2.6 pS at ff and 70 C (block run), while the pseudo-resistor for 1 Hz is 0.64 pS. The junction conductance in parallel with the pseudo-resistor sets a floor on the lower corner near 7 Hz at 70 C that the trim code cannot reach. Smaller diffusions on inn are the next step. The stretch row gates nothing and stays printed as missed.

Bench faults
------------

The train bench first started the electrode at vdd/2. At 70 C the junction leakage of the switches on elec sets the electrode's rest 2.78 mV lower, and that relaxation showed up as a 164 uV residual at fast. The bench now takes the rest level from the operating point first.

The trim bench first reported the 37 C corner at 0 C and 70 C as well, because ngspice keeps the temperature through ``reset`` unless ``option temp`` is set again after it. The deck now sets the temperature after each reset.
