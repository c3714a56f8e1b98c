Design notes
============

These notes keep each design failure met while the channel was built, with its cause and its fix. A figure marked "sign-off run" comes from ``signoff run signoff/fusrec.toml``; a figure marked "review run" comes from ``make review`` (the configuration in benches/review); a figure marked "signoff sim" comes from ``signoff sim signoff/fusrec.toml BENCH --corner C --samples 0``, one bench at one corner without mismatch; a figure marked "crossings run" comes from ``make crossings``; a figure marked "block run" comes from a run of one block made while it was built, which is not kept as a bench. Figures in the sections on the first cut are from its schematic netlists. Later figures are on the drawn and extracted lna core with the other blocks as schematics, unless they say otherwise.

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

With rst closed during a stimulus, ain is driven by the hold buffer instead of the electrode, and the LNA's feedback factor rises from C2 / (C1 + C2) towards one. The loop then had 48 degrees of phase margin at tt (stability bench on that netlist), below the specification's 60 degrees. A reset switch of half the width barely changed it, because the OTA's own output pole sets the margin. A 3.6 pF MIM capacitor on lout lowers the loop's crossover, and the worst margin of that loop was 81.9 degrees at tt, 66.1 degrees at slow and 82.0 degrees at fast (sign-off run on the first cut, stability bench). The capacitor has since been removed, described below.

Power-down current
------------------

The first power-down run drew 269 nA at the fast corner against the 100 nA limit (pd bench on that netlist). The inverters and switch drivers had L = 0.15 um, and each leaked about 54 nA at ff and 70 C through its off device (block run). Every driver that stays powered in power-down now has L = 0.5 um, and the channel draws 0.176 nA at the fast corner (sign-off run, pd bench).

Wake and the output in power-down
---------------------------------

The first wake run settled 4.9 mV away from the recording level (wake bench on that netlist). In power-down the follower's 7 nA source was off while its path to vss was not, so out fell to about 0 V, and at wake the 7 nA source had to slew out and both 2 pF loads back up by more than 1 V. The output stage got a pd input: in power-down it opens the follower's path to vss and holds the follower's output at vdd through a small PMOS, so at wake it only has to fall by about 0.4 V, which the follower does quickly. lout is clamped to ref by a transmission gate in the lna while pd is high, so the follower's gate starts from its recording level. Holding lout at vdd instead was rejected, because C1 then has to slew back through the OTA, which takes about 7 ms; no bench of this option is kept. The wake figure was 13.9 uV at tt, 10.1 uV at slow and 23.4 uV at fast (sign-off run on the first cut, wake bench).

The kit's pfet_01v8 model has no n-well-to-substrate diode, so the wells on lout and the follower's output leak nothing to the substrate in simulation. Both nodes are driven in power-down (lout by the clamp to ref, the follower's output by the PMOS to vdd), so a well leakage of the size the kit's parasitic diodes suggest only loads those switches.

Trim DAC current and the replica
--------------------------------

The plan asked for at least 55 pA from the DAC at code 7, with a replica K = 400 times the pseudo-resistor device. In the kit's models the pseudo-resistor's W = 1 um devices have about 70 mV lower threshold magnitude than 10 um fingers, so they conduct about 13.5 times more per um of width at the same V_SG (block run), and the saturated replica gains again through DIBL over devices at V_DS = 0. With a 1940 um replica at L = 1 um, 1 Hz sits at codes 5 to 12 at 37 C over the three corners (codes 8, 12 and 5 by the earlier .ac search, signoff sim, and 8, 11 and 5 by the production trim, signoff sim, trim bench) and I_DAC at code 7 is 14.8 pA at tt, 13.7 pA at slow and 17.3 pA at fast (review run, operating bench, with the always-on reference described below), not 55 pA. Reaching 55 pA would need a replica about five times wider, whose drain leakage grows in proportion. The aim behind the 55 pA, that leakage into vpr stays under 1 LSB at 70 C, is met in another way: a p+ junction in its own n-well on vpr leaks out of vpr as the replica's drain leaks in, and the net leakage was 0.16 to 0.18 LSB at 70 C at code 7 on the first cut (block run) and is 0.39 LSB at fast with the always-on reference (block run: the replica's current less the selected units' current). The 55 pA figure of the plan stays on the pending list.

An R-2R ladder for the DAC was tried first and dropped, because its junctions leaked more than an LSB at 70 C. The DAC's output diodes were first W = 0.42 um at L = 20 um, with which the operating point at the slow corner did not converge; at W = 0.6 um it does.

Hold buffer offset on the electrode
-----------------------------------

The first hold buffer was a unity-gain follower of the level on C_H. Its offset (-1.0 mV at tt without mismatch, several millivolts with it) and the S/H pedestal were left on the electrode by every restore. The electrode then relaxes with its 0.2 s time constant, and the 1 Hz high-pass passes most of that relaxation. The residual at 1.0 ms was only 16.6 uV, but the output error peaked at 365 uV input-referred 195 ms after the stimulus and passed 200 uV at 49.5 ms. At 100 Hz each restore added the same error, the electrode walked to about 21 times it, and the residual at 1.0 ms reached 830 uV to 860 uV. These figures come from the drift and train benches at tt on the follower design.

The buffer is now auto-zeroed by flipping C_H around it. While tracking, the buffer runs at unity gain with its non-inverting input on ref, and C_H sits between elec and the buffer's inverting input, so it stores the electrode level less ref and the offset. The switch across the buffer opens first and takes the sample, and 20 ns to 65 ns later (block runs of the delay chain at the three corners) a slow inverter moves C_H's other plate from elec to the buffer's output. The loop then returns the inverting input to ref plus the offset, and the output equals the sampled level with the offset and the parasitics of the sampled node cancelled. The restore error is now 0.022 mV at tt and 0.14 mV at fast, set by the sampling switch's charge, and the rows for drift after one stimulus and for a 100 Hz train are met at every corner (sign-off run, drift and train benches).

In the first slot of a blank the flipped buffer drives only its own parasitics. The stability bench first gave 56.7 degrees at slow for that state, but that bench had no DC path on the sampled node, whose operating point then came from ngspice's transient fallback and was not the hold state's. A fixed capacitor on the buffer's output cost the LNA's reset loop 4 degrees (stability bench on that netlist), because that loop sees the buffer through C1, so a 1.2 pF MIM capacitor is switched onto the output only while drive is low. With the switched capacitor the worst margin of the buffer is 71.1 degrees at tt, 80.9 degrees at slow and 70.4 degrees at fast (sign-off run). The bench now ties the sampled node to the buffer's output through 1 TOhm, which sets its operating point as at the sampling instant and is invisible against C_H above a few hertz.

The first cut's buffer had about 41 dB of gain at slow (block run), so the restore kept an error of the electrode's distance from ref divided by that gain. The next section covers it.

Lower corner at 70 C
--------------------

With the 37 C code the first cut's lower corner at 70 C was 7.9 Hz to 9.1 Hz, outside the 0.3 Hz to 3 Hz of the stretch row (sign-off run on the first cut). The p+ diffusions on inn sat in the n-well on lout at zero bias, and each one's junction conductance, about 2.6 pS at ff and 70 C (block run), lay in parallel with the pseudo-resistor's 0.64 pS. The pseudo-resistor's device on inn and the reset switch now sit in an n-well on ref. ref is at inn's DC level and an AC ground, so that conductance leaves the feedback path and only shifts lout by its ratio to the pseudo-resistor's conductance times the OTA's offset. The lower corner at 70 C is now 2.14 Hz at tt, 2.33 Hz at slow and 1.94 Hz at fast, and 1.06 Hz to 1.17 Hz at 0 C (signoff sim of the earlier .ac search over all codes, which the production trim replaced). The same move takes the junctions' capacitance out of C2, which raised the gain by about 0.1 dB.

Electrode away from ref
-----------------------

A metal electrode rests some 100 mV from the bath. In hold the auto-zeroed buffer's output moves from ref to the electrode's level, so the restore leaves that distance divided by the buffer's gain on the electrode. With the five-transistor buffer and the electrode 100 mV above ref, the sampled node returned 0.70 mV off its tracked level at slow and the drift peaked at 439 uV. With the electrode 100 mV below ref it peaked at 372 uV at tt (signoff sim of the drift bench at slow and tt with the electrode offset, on that netlist). Two more terms grew with the offset. The pair's gate-drain capacitance coupled the sampled node to buf and added 0.23 mV to 0.30 mV to the sample. On the way back to track, S_zero closed before S_fb opened and shorted C_H through buf, so the electrode had to charge C_H back to its distance from ref, about 0.2 mV on the 1 nF interface (drift bench at tt with the electrode 100 mV below ref, on that netlist).

The buffer is now a telescopic cascode. Its loop gain is 78 dB to 80 dB with buf at ref and 100 mV either side at every corner, and its margin is 84 degrees or more in every state (signoff sim, stability bench on the hold-buffer change alone). The cascode also takes buf off the pair's drain. S_zero now closes 22 ns to 70 ns after S_in and S_fb have switched back. The restore leaves 9 uV to 88 uV on the electrode, most of it the pedestal (signoff sim, drift bench on the hold-buffer change alone). The buffer draws 4 uA instead of 2 uA. Without the switched 1.2 pF the unloaded state would have 41 degrees at slow, and with the capacitor always on the LNA's blank state loses 3 degrees at slow (stability bench on those netlists).

Output stage and the ADC
------------------------

The ADC samples out through a transmission gate onto 2 pF for 2 us of every 33.3 us, and the conversion returns the capacitor at vdd/2. The first cut's output stage, a PMOS follower at 7.3 nA with its own 2 pF, pulled out down fast but lifted it only with its 7.3 nA source, so every sample was low: 2346 uV input-referred at tt, 3852 uV at slow and 829 uV at fast (adc bench on the first cut's output stage).

The 7.3 nA follower now drives mid, loaded by MIM units (3.7 pF, later 4.1 pF, see below), and a 2 uA NMOS follower from mid drives out. A second PMOS follower would have put out above vdd at slow, while the NMOS shifts back down by about 0.6 V and leaves its sink room. The NMOS sits in its own p-well in deep n-well with its body on out, because with its body on vss its gain is 0.83 (block run at tt). With a W = 4 um sink the buffer's gain fell to 0.93 with lout 0.3 V down at ss 1.62 V 70 C, where out rests at 0.45 V; the W = 16 um sink holds 0.977 there (block runs). The samples are now within 1.07 uV at tt, 0.53 uV at slow and 2.42 uV at fast of a copy whose ADC never samples (signoff sim, adc bench). The two followers take 0.15 dB from the gain (signoff sim, gain bench). With the buffer's 2 uA, the cascoded hold buffer's extra 2 uA and the DAC reference, the active power is 37.1 uW at tt against 28.1 uW on the first cut (sign-off runs, power bench).

In power-down the buffer's drain opens, its bias gate is clamped to vss and out is held at vss, so an ADC that keeps sampling takes its charge from its own reference and not from vdd. The pd bench keeps the ADC sampling. The channel, wake, drift and train benches keep the ADC switch open, because each acquisition puts a 0.3 V step on out for about 0.6 us that their figures would read as signal, and the adc bench holds every sample to that waveform. In .ac and .noise the switch is open, as at the operating point.

The upper corner was 7.06 kHz at tt, 7.06 kHz at slow and 6.76 kHz at fast (gain bench on the first cut). With the follower's own 3.7 pF it was 7.48 kHz, 7.13 kHz and 7.60 kHz (signoff sim, gain bench), and with 4.1 pF after the LNA's compensation capacitor was removed it is 7.57 kHz, 7.24 kHz and 7.61 kHz (sign-off run, gain bench).

Lower-corner bias after wake
----------------------------

The trim DAC took its 10 nA reference from the vbp leg, which power-down cuts with ibias. In power-down the replica carried no current and vpr rose towards ref. At wake the DAC's last mirror (about 3 pF) and the replica's gate (about 16 pF) recharged from pA currents, and vpr was still 158.6 mV off at tt, 430.3 mV at slow and 67.6 mV at fast from 500 us to 1 ms after release (wake bench on that netlist). A pre-charge cannot help, because near its level the replica settles with C/g_m of about 50 ms. The DAC now runs through power-down from a self-biased reference: a 4:1 weak-inversion PMOS pair puts U_T ln 4 across a string of 0.42/20 PMOS units, set in moderate inversion by a diode string of twice its length, with a cascoded NMOS mirror, about 0.4 nA into the DAC. vpr is now within 0.026 mV at tt, 0.021 mV at slow and 0.031 mV at fast (signoff sim, wake bench). Power-down current is 3.1 nA at fast (signoff sim, pd bench), against 0.18 nA before.

A start-up that relied on an off PMOS's leakage found the right operating point but stayed at a few pA after a 10 us supply ramp (block run). A MIM kick capacitor that pulled only one of the reference's two gate nodes also failed, because the other followed vdd. Pull-downs on both fixed it, and the reference settles in 4.1 ms to 4.5 ms after a 100 us ramp (signoff sim, startup bench). Without cascodes its current rose 30 % from 1.62 V to 1.98 V, because the mirror legs differed by 3 %; with them the change is 1.8 % (block runs).

Power-down operating point
--------------------------

In power-down vpr floated with the DAC unbiased, and the operating point of the wake bench at slow converged only through ngspice's transient fallback, which then left the reference unsettled. With the always-on DAC that cause is gone. On the extracted core the fallback came back at slow, where the OTA's tail, the pair's drains and the fold nodes floated with the bias cut, and vpr read 183 mV off. A 1 TOhm resistor from those nodes to vss in a copy of the bench let the operating point converge. A minimum PMOS now holds the tail at vdd while pd is high, and no wake, pd or startup run at tt, slow or fast starts the fallback (run logs, signoff sim). The hold buffer's sampled node and output had no DC path in power-down, which ngspice reached by gmin stepping. They are now held at ref, as the section on the hold buffer in power-down below describes.

Gain margin and the input cascodes
----------------------------------

The first cut's gain bench divided out by the source behind the electrode. Measured as out over elec, the amplifier alone gave 39.73 dB at tt (signoff sim, gain bench on that netlist), 0.27 dB under C1/C2 = 100. The OTA's DC gain was 5000 at tt, 6200 at slow and 3560 at fast (block run), and with a feedback factor near 1/118 that alone costs about 0.2 dB. The fold nodes were loaded by the input pair's output conductance, about 3.3 uS against 0.5 uS for the fold sinks, because the pair's L of 0.18 um is set by its headroom. Wider or longer NMOS cascodes raised the gain by only 0.02 dB to 0.03 dB (block runs with W/L of 32/8, 32/16 and 16/16). PMOS cascodes of W = 80 um, L = 0.35 um with their gates on vss now hold the pair's drains near 0.85 V, and the OTA's gain rose to 27500 to 33100 (block run). The pair keeps at least 0.26 V of V_SD over 4 U_T and the cascodes 0.40 V at every corner and at ss 1.62 V 70 C (review run, headroom bench). With them the pair's V_SG at slow rose from 0.591 V to 0.618 V, over the plan's 0.6 V, while the tail keeps 0.098 V over 4 U_T there (review run, headroom bench).

Moving the pseudo-resistor's device on inn and the reset switch onto a well on ref took their junction capacitance from inn to lout out of C2, and the amplifier then gave 39.97 dB (signoff sim, gain bench, schematic core).

Reset loop with ain on the electrode
------------------------------------

In the wake, in the 20 us before each release and during the discharge, the LNA is in reset while ain sees the electrode's 10 kOhm instead of the buffer. C1 and the reset switch then form a pole in the feedback path, and the electrode's resistance a zero near 1.3 MHz. At ss and 0 C the switch's gate has only ref of drive, and the minimum switch is 92 kOhm (review run, switches bench), so the pole lay below the crossover. The margin was 37.7 degrees with ain on the electrode at slow (block run of the reset loop on the schematic core). Doubling the compensation capacitor made it worse (43.2 degrees with a W = 0.84 um switch), because the crossover moved towards the pole. A wider switch helped, 48.0 degrees at W = 0.84 um and 65.4 degrees at W = 4.2 um (block runs), but at W = 4.2 um the channel's residual rose to 196 uV at fast from the release charge (signoff sim of the channel bench on the schematic core), and the junction on inn grew with it.

The first fix kept the wider switch: W = 4.2 um in two fingers with inn on the shared middle diffusion, and a half-size dummy on rst to take back the release charge. Its worst state gave 66.3 degrees at slow, and the channel's residual without mismatch was 11.1 uV to 14.8 uV (signoff sim, stability and channel benches). With mismatch, though, the residual reached 353 uV at fast (sign-off run, channel_residual, sample 3 of 8). The junctions on inn lead to ref, and with the OTA's offset they carry a current that the pseudo-resistor turns into an offset of lout from inn: 33.6 mV in that sample. Each reset clears it, and the pseudo-resistor restores it only with its time constant of about 100 ms, so the whole offset appears in the residual. The wider switch and its dummy had five times the minimum switch's junction on inn.

The second fix went back to the minimum switch and removed the 3.6 pF compensation capacitor from lout. The first cut needed it for the reset loop with ain on the five-transistor hold buffer. The cascoded buffer of the electrode-offset repair leaves that state 79.7 degrees at fast without the capacitor, and the faster OTA puts the reset loop's crossover with ain on the electrode above the electrode's zero, so every state keeps its margin: 71.3 degrees at tt, 70.8 degrees at slow and 74.0 degrees at fast (signoff sim, stability bench). Intermediate values of the capacitor gave 44.6 degrees (1.8 pF) and 52.7 degrees (0.9 pF) at slow with ain on the electrode (signoff sim of the stability bench on the schematic core). The channel's residual is now at most 75.5 uV at fast over 8 mismatch samples (signoff sim, channel bench with 8 samples). Without the capacitor the LNA's own bandwidth no longer trims the upper corner, which rose to 8.3 kHz to 8.4 kHz, so the output stage's corner capacitor grew from 3.7 pF to 4.1 pF, which brings it back to 7.24 kHz to 7.61 kHz (signoff sim, gain bench).

The drawn core
--------------

layout/lna.tcl places the kit's generated devices and draws the wiring on fixed tracks. The capacitor array is 12 x 12 units of 7 um: C1 is the inner 10 x 10 block in common centroid, and a ring of dummies sits 2 um outside it. C2 takes the ring position under column 6, on the side that faces the OTA, so lout reaches its bottom plate from outside the array without crossing it, and inn leaves the array on metal 5 down column 5, over the dummy ring. The C1 and C2 top plates join on metal 4 down each column and on metal 5 across the first row, and the bottom plates join on metal 3. The column pitch is 10.1 um, because C2's plates must keep 1.34 um from its neighbours' metal 3, which a pitch of 9.4 um did not (capm.11 in Magic's deck). A via2 under a MIM plate broke capm.8, so the array's connections to ain, lout and vss step off the plates on metal 3 first.

The input pair is four 28-finger instances a side, ABBA over BAAB, with dummies at both row ends. The input cascodes, the fold sinks, both sets of cascodes and the mirror are each split into four instances in ABBA. The pseudo-resistor's eight devices and the reset switch sit in one row with the power-down clamp and the inverters, and the reset switch's driver lies on the side away from inn. Each net leaves its device on metal 2 into the channel above or below its row, runs on one metal-3 track there, and meets the other channels on one metal-4 spine.

Magic's DRC and the kit's KLayout deck find nothing, and LVS matches (sign-off run of signoff/lna.toml). The core is 125.0 um x 210.6 um, 26317 um2. The extracted core puts 0.093 fF between rst_b and inn, 0.012 fF between rst and inn and none between pd or pd_b and inn (signoff extract of the lna). Magic also extracts about 5.9 fF from each unit's metal-4 top contact to its metal-3 bottom plate, through the capm plate that lies between them at the top plate's own potential, which adds about 5.8 % to C1 and to C2 alike. The ratio and the gain are unchanged by it, and the lower corner reads about 6 % low on the extracted core. The extraction gives 5.88 fF between inn and lout, which is this term on C2 alone, so the wiring adds nothing measurable.

Two faults were met while drawing. Stub vias of neighbouring devices, drawn 0.26 um apart at a shared net, merged into one cut area with no room for contacts, and a net was open in the GDS while the Magic view looked whole; each shared net is now taken off at one of the two existing vias. Two drops of one net onto a track a fraction of a micron apart left a 0.15 um notch between their via pads (m3.2), so the tracks are now as tall as the pads.

Crossings of the specification's ranges
---------------------------------------

``make crossings`` runs the short benches of every block (gain, noise, trim, channel, wake, pd, stability, adc and startup) once at each crossing of the specification's ranges, from benches/review/crossings.toml, on the drawn core with the other blocks as schematics and without mismatch. The table gives what each crossing gave (crossings run). The lower corner is taken at 37 C at each crossing's process and supply.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss 1.62 V 70 C
     - ss 1.98 V 0 C
     - ff 1.62 V 0 C
     - ff 1.62 V 70 C
     - ff 1.98 V 70 C, res and cap high
     - ss 1.62 V 0 C, res and cap low
   * - gain
     - 39 to 41 dB
     - 39.77
     - 39.82
     - 39.8
     - 39.77
     - 39.74
     - 39.84
   * - noise
     - <= 8 uVrms
     - 5.598
     - 5.689
     - 6.268
     - 6.23
     - 6.03
     - 5.945
   * - lower_corner
     - 0.5 to 2 Hz
     - 1.015
     - 1.023
     - 1.047
     - 1.047
     - 1.015
     - 1.031
   * - spike_after_stimulus
     - -1 to 1 dB
     - 0.001078
     - 0.0009691
     - 0.0009973
     - 0.00199
     - 0.0015
     - 0.0009329
   * - channel_residual
     - <= 200 uV
     - 18.87
     - 24.89
     - 24.11
     - 27.68
     - 26.49
     - 21.81
   * - wake
     - <= 200 uV
     - 21.18
     - 27.26
     - 26.7
     - 30.46
     - 34.54
     - 25.76
   * - pd_current
     - <= 100 nA
     - 2.503
     - 2.721
     - 4.059
     - 2.969
     - 3.101
     - 2.615
   * - lna_phase_margin
     - >= 60 deg
     - 61.18
     - 71.58
     - 74.36
     - 70.66
     - 75.85
     - 62.56
   * - buffer_phase_margin
     - >= 60 deg
     - 86.94
     - 84.54
     - 82.8
     - 84.32
     - 85.01
     - 82.47
   * - wake_vpr
     - <= 6 mV
     - 0.007198
     - 0.01837
     - 0.01365
     - 0.01023
     - 0.01371
     - 0.01323
   * - adc_sampling
     - <= 20 uV
     - 1.176
     - 0.4456
     - 0.7734
     - 1.683
     - 2.083
     - 0.5264
   * - upper_corner
     - 6400 to 8600 Hz
     - 6137
     - 7305
     - 8784
     - 7560
     - 6095
     - 9093
   * - reference_startup
     - <= 10 ms
     - 4.467
     - 3.963
     - 2.85
     - 4.369
     - 4.283
     - 4.063

Every row holds at every crossing but the project's own upper_corner row, which is missed at four: 6.14 kHz at ss 1.62 V 70 C, 6.09 kHz at ff 1.98 V 70 C with res and cap high, 8.78 kHz at ff 1.62 V 0 C, and 9.09 kHz at ss 1.62 V 0 C with res and cap low. The corner is the follower's gm over its MIM load. At a fixed bias current the gm follows kT/q, 25 % from 0 C to 70 C, and the MIM capacitance follows its own corner, so the crossings that put a hot die with high capacitance, or a cold one with low capacitance, together leave the 6.4 kHz to 8.6 kHz band. The case stands on the pending list. The LNA's reset loop is tightest at ss 1.62 V 70 C, 61.2 degrees. The table's trim column comes from the earlier .ac search. The production trim bench, run alone at each crossing from a copy of the crossings configuration, picks codes 11, 10, 5, 5, 8 and 8 and gives 0.974 Hz, 0.977 Hz, 0.949 Hz, 0.949 Hz, 1.036 Hz and 1.032 Hz at ss 1.62 V 70 C, ss 1.98 V 0 C, ff 1.62 V 0 C, ff 1.62 V 70 C, ff with res and cap high and ss with res and cap low (signoff sim at each crossing). An earlier run of the same configuration, on the netlist with the wider reset switch and the LNA's compensation capacitor, gave the same picture, with upper_corner missed at three crossings.

Sequencer
---------

logic/sequencer.sv is a state machine on levels with the states off, wake, record, blank and restore, in that order of precedence. Its first synchroniser flop on blank and pd_req feeds the state and output flops, which act as the second stage after a whole 10 us period, so every output moves one to two clock periods after its pin and rec falls 20 us to 30 us after blank rises. The self-checking bench runs it around the real-number model with its parameters at tt and gives no failure in 133 checks, and the reset test finds no unknown output (``make logic``). Through the model the output is -8.0 uV, -4.7 uV and -9.4 uV input-referred from its baseline 1.0 ms after one stimulus, after two stimuli 150 us apart and after a stimulus during the wake (same run), against -9.6 uV, -4.7 uV and -9.4 uV with the wake of the earlier RTL, which kept the electrode connected (``make logic`` on that commit). The wake's own sequence is described under "Electrode at wake" below.

Icarus 13 returns 1 from ``$isunknown`` on a concatenation of known signals once one of them has changed. The sequencer's benches test a continuously assigned vector instead. The model's first guard against unknown controls used the same form, so the model stopped stepping at the first control edge, and the sequencer bench still passed with residuals of -0.0 uV on a frozen output. The guard now reduces the controls with xor. A scratch bench that traced the model's states through one blank showed it, and the bench's residuals are now -1.3 uV, -0.4 uV and -0.3 uV without noise.

The routed sequencer has 161 cells and no violations (signoff sim, flow bench). Its worst hold slack is 0.101 ns at the fast corner, where the flow's 0.1 ns hold margin holds it, and its worst setup slack is 7997 ns at slow, set by the 2 us input and output budgets. The kit has no standard-cell library at 1.62 V or 1.98 V. The slow corner is the 1.60 V library at -40 C, which is slower than the one at 100 C, and the fast corner is the 1.95 V library at -40 C, which has the fastest flip-flops.

Sequencer in the channel
------------------------

The recovery benches run the sequencer in Icarus through d_cosim, compiled by the deck into its run folder, with the clock, rst_n, pd_req and blank from bench sources through 1 kOhm and its outputs reaching the channel through dac_bridge edges of 5 ns, kit inverters where noted below, and 1 kOhm. The first run gave the wake's reset release after 15 slots and a restore of 10 slots, half the table's counts. The input bridge had a band between two thresholds, so every rising clock edge passed as 0, X, 1, which Verilog counts as two posedges. The bridge now has one threshold at vdd/2, and the slots land as the table gives them: at tt, rec and track fall 15 us after rst_n and pd 10 us later, track rises 40 us after pd, samples at 180 us, drive rises at 190 us, rec reconnects at 200 us and rst falls 300 us after pd, track 15 us and rec 25 us after blank rises, discharge 15 us after blank falls, the reconnection 200 us and the release 220 us after that (signoff sim, recovery bench).

d_cosim's outputs are still low at the operating point, because Icarus runs from the first time step. With every control low, ain and C_H floated, and the first sign-off run reported that the recovery bench's operating point converged only by ngspice's transient fallback (sign-off run). The bench's wrapper now passes pd, track, rec and rst out inverted and turns them back with kit inverters, so the operating point is the sequencer's reset state (off), which converges by gmin stepping as the wake bench's power-down state does. The residual at tt then fell from 22.5 uV to 0.5 uV (signoff sim, recovery bench before and after), but only because the baseline before blank now carried the wake's reset-release step, which the restore repeats. Against the recording level the residual is 24.7 uV at tt, 16.8 uV at slow and 35.6 uV at fast (signoff sim, recovery bench), as the section on the recovery baseline below describes. The sequencer wakes the channel, and the first test spike comes 1.5 ms after the wake. The test spike 1.0 ms after the stimulus is within 0.0013 dB of the one before it over 8 mismatch samples at each corner (sign-off run). A stimulus during the wake leaves 0.04 uV against a copy of the channel on the same controls without it (sign-off run, recovery_wake bench). The benches that drive blanking from sources stay as they were, so the channel's own rows and the sequencer's are judged apart.

Production trim
---------------

scripts/trim.py picks the trim code from what a tester can measure on the macro's pins. After each code change the tester waits 0.2 s for vpr, pulses elec by 50 uV for 0.3 s and samples out every 10 ms from 5 ms after each edge. Each decay is fitted with its asymptote free, and the code's corner is the geometric mean of the corners after the rising and the falling edge. The search bisects the codes from code 7, which relies on a lower corner that rises with the code, and measures every code if the measured corners break that order. It takes four codes and 3.2 s of tester time at tt, slow and fast (signoff sim, trim bench). The row trim_monotonic holds the order that the bisection relies on, over every code at 0 C, 37 C and 70 C by .ac (trim_sweep bench).

Two failures were met while the method was chosen. The first was the pseudo-resistor's nonlinearity. A single 0.5 mV step at code 8 at tt decayed with a corner of 0.975 Hz and a -0.5 mV step with 1.2 Hz to 1.4 Hz, against 1.031 Hz by .ac (runs of a first trim fixture at tt, not kept), because the pseudo-resistor's conductance follows lout, so a 50 mV decay at out is not first-order. With a 50 uV pulse and the mean of both edges the corner is 1.030 Hz, 1.028 Hz and 1.036 Hz for pulses of 20 uV, 50 uV and 100 uV (runs of the trim bench's script at tt with the pulse changed, not kept). The second was the level taken as the asymptote. The first fits used out's level before the edge, but the code change leaves a decay of a few tens of microvolts, and pulses of 10 uV and -10 uV gave 1.005 Hz and 1.059 Hz (same first fixture). That decay has the new code's time constant once vpr has settled, so a free asymptote removes it. Code 3 measured after code 7 reads 0.5893 Hz against 0.5900 Hz from a settled start (runs of the trim bench's script at tt, not kept).

At 37 C the pulse is within 0.5 % of the -3 dB corner by .ac at the chosen code at every corner. At 0 C and 70 C it differs by up to -2.4 % and +3.4 % (signoff sim, trim bench), because the response there is not first-order: the .ac points from 0.1 Hz to 2 Hz fit 1.144 Hz to 1.175 Hz at 0 C and 2.147 Hz to 2.168 Hz at 70 C at tt (an .ac run of the trim fixture, not kept). The fixture drives elec through 1 kOhm without the electrode model, as a tester does, and at code 8 at tt .ac gives 1.031 Hz there against 1.022 Hz with the electrode. At slow, codes 11 and 12 lie almost equally far from 1 Hz (0.974 Hz and 1.032 Hz), and the pulse picks code 11 where the earlier .ac search picked code 12.

Real-number model
-----------------

model/fusrec.sv is a fixed-step model of the channel (1 us by default, parameter StepNs) that Icarus runs. Voltages are taken relative to ref, except out.

- Electrode: (C_I + C1 rec) dv_I/dt = I_stim + i_dis - v_I/R_L - C1 rec dv_t/dt, and elec = v_t + v_I + R_S (I_stim + i_dis).
- Restore: i_dis = (v_buf - v_t - v_I - R_S I_stim)/(R_buf + R_dis + R_S), limited to the buffer's largest current.
- Hold: elec is sampled as track falls. In hold v_buf = a_h v_s + V_h + droop t. ain follows elec through SW_rec and buf through SW_drive, and the tie holds it at ref with both open.
- Amplifier: tau_L dlout/dt = -lout - K tau_L d(ain + v_n)/dt, with K = (C1/C2) abs(T_1k/(1 + T_1k)) and tau_L = C2 (1 + 1/T_0)/G(vpr(code)), G interpolated in log between the points of the conductance table. rst holds lout, and its release adds the measured step.
- Output stage: tau_O dm/dt = g lout - m with the rise limited to the measured slew, out = V_out + m within the linear range. In power-down out sits at its power-down level, and at wake m starts from the measured dip.
- Noise: v_n is seeded white noise through one pole at 10 kHz, sized so that 100 Hz to 10 kHz gives the .noise figure.

The model leaves out the pseudo-resistor's large-signal law, the LNA's own closed-loop bandwidth, C_H's load on the electrode while tracking, and the first 10 us of the wake's overshoot. model/extract.py, the model bench, measures its parameters at the run's corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Parameters
     - Block bench
   * - electrode_series_ohm, electrode_cap_f, electrode_leak_ohm
     - the electrode model of the benches
   * - rec_on_ohm, drive_on_ohm, discharge_on_ohm
     - sample_hold with bias, operating points at vdd/2 with 0.2 uA either way through each switch
   * - hold_gain, hold_offset_v, hold_droop_v_per_s, buffer_max_a, buffer_out_ohm
     - channel transient with the electrode held 0.1 V either side of ref, and the restore of a 0.2 V lift
   * - c1_f, c2_f
     - MIM units between inn and ain and between inn and lout in the lna netlist, times one unit's capacitance by .ac, plus the extracted wiring on the same pair
   * - pr_vpr_N, pr_siemens_N
     - lna with bias, output stage and ADC, vpr from a source in 15 mV steps over the DAC's range, G = omega C1 Im(ain/lout) at 1 Hz
   * - vpr_code_N
     - bias, trim_dac, lna and output stage, one sweep of the 16 codes (the DAC current is printed beside it)
   * - loop_gain, loop_gain_1khz_db, loop_phase_1khz_deg
     - lna with bias and DAC, test source on the OTA's reference input at 30 Hz and 1 kHz
   * - out_gain, out_corner_hz, out_level_v, out_low_v, out_high_v, out_slew_v_per_s
     - output stage with bias and ADC: .ac, a dc transfer and a 0.2 V step
   * - out_pd_v, wake_dip_v, release_step_v
     - channel wake, pd falling and rst 300 us later
   * - noise_vrms
     - channel .noise, 100 Hz to 10 kHz

The model's corner is measured on its own response, a 100 uV step at all 16 codes whose Fourier sum is compared with a 1 kHz tone's gain, and the code closest to 1 Hz is then simulated on the transistors with .ac. The model never takes the channel's corner as a parameter. At tt, slow and fast it picks codes 8, 12 and 5 with 1.0115 Hz, 1.0078 Hz and 0.9906 Hz, against 1.0210 Hz, 1.0141 Hz and 0.9987 Hz on the transistors, 0.93 %, 0.62 % and 0.82 % apart (signoff sim, model bench). The project's own row model_trimmed_corner holds the model's trimmed corner to the specification's 0.5 Hz to 2 Hz. It catches the planted fault, the replica's width typed as 19400 um instead of 1940 um, which leaves code 15 at 0.342 Hz, 0.263 Hz and 0.445 Hz, while model_lower_corner still holds because the model and the transistors move together (signoff sim of the model bench on a patched copy).

Two failures were met in the model besides the frozen guard above. White noise at the full step rate was rectified by the follower's slew limit, so the output level wandered by about 3 mV between blanks and the first 20 stimuli of the long recording left residuals up to -148.5 uV. The noise is now band-limited to 10 kHz. A template fit of the test spikes first read the gain as 79.8 instead of 97.6, because the output pole delays the edges, so spikes are measured on their settled plateaus. A first fault candidate, a DAC copy device of L = 40 um, lies outside nfet_01v8's model bins and stops ngspice, so the planted fault is the replica's width.

The runs too long for CI are make targets. ``make model-recording`` records 10 s with 1000 stimuli at 100 Hz and a test spike 1.0 ms after each, with blanking from the sequencer, at code 8 with the parameters at tt. With noise the worst residual is 45.1 uV after stimulus 381 and the spikes read 92.1 uV to 109.8 uV, a worst change of 0.816 dB after stimulus 211. Without noise the first residual is 24.1 uV, the reset release's step, and the later ones settle at 5.6 uV. ``make model-trim`` gives the model's corner at every code at 0 C, 37 C and 70 C from parameters extracted at tt: 0.140 Hz to 1.967 Hz, 0.220 Hz to 1.560 Hz and 0.249 Hz to 3.524 Hz, and at the 37 C code 8, 1.127 Hz, 1.0115 Hz and 2.138 Hz, against 1.150 Hz, 1.022 Hz and 2.147 Hz on the transistors (trim bench at tt). Every figure met its limit in both runs.

Bench faults
------------

The train bench first started the electrode at vdd/2. At 70 C the junction leakage of the switches on elec sets the electrode's rest 2.78 mV lower, and that relaxation showed up as a 164 uV residual at fast. The bench now takes the rest level from the operating point first.

The trim bench first reported the 37 C corner at 0 C and 70 C as well, because ngspice keeps the temperature through ``reset`` unless ``option temp`` is set again after it. The deck now sets the temperature after each reset.

Pseudo-resistor for large signals
---------------------------------

The eight-device pseudo-resistor had its gates on vpr, a fixed V_SG under ref. A positive swing of lout raised the sources of the devices near lout and turned them on exponentially, while a negative swing left the device on inn saturated at about 0.1 pA, so the pseudo-resistor rectified and lout's mean walked down. A dc sweep of that string gave 20.4 pA at lout - inn = +0.25 V and -0.10 pA at -0.25 V at tt, and the mean at which a sine at lout draws no net current from inn was -46 mV, -61 mV and -48 mV for the 134 mV at lout of a 1.5 mV input at tt, slow and fast (block runs of the pseudo-resistor alone with its trim dac). The review's transient runs of the channel gave -52 mV, -65 mV and -51 mV, so the dc sweep predicts the walk. The same sweeps also showed the device on inn forward-biasing its other diffusion by 0.18 V against its well on ref at +0.3 V.

Three other structures were swept in the same way before one was drawn.

- Two such strings in parallel, one biased from ref and one from a replica on lout, are odd in lout - inn but exponential at both signs: 75 pA at both signs at 0.3 V (block run), which, at a fortieth of C2's current for the small-signal conductance, puts a third harmonic of about 20 % on lout by estimate from the sweep.
- Two halves meeting at a common node with their gates on that node less V_SG, as with a buffered replica, saturate at both signs, but the common node swings to the higher of inn and lout. The diffusion of the device on inn that faces it, in the n-well on ref, was then forward-biased by 0.13 V and the current was not odd: 29 fA at +0.3 V against -37 fA at -0.3 V (block run).
- Two halves in series, the half on inn with its gate on vpr and its n-well on ref, and the half on lout with its gate on vpl, the same V_SG under lout, and its n-well on lout, are mirror images. Whichever half has its source on its own terminal saturates, and the other keeps the common node within 20 mV of its terminal, so no diffusion is forward-biased by more than that. The current saturates at about 2 U_T times the small-signal conductance at either sign.

The drawn pseudo-resistor is the last structure with one W = 1 um, L = 1 um device a half. vpl comes from a copy of the dac's replica with its source and n-well on lout, fed by a second set of dac units from the same mirror, so vpl stays biased through power-down as vpr does. Longer halves of four devices each lost most of their conductance at fast, where each internal diffusion leaks about 104 fA at 0.3 V of reverse bias and shunts its node to its well (1.2 fA at tt and 0.32 fA at slow, block run of one W = 1 um device, almost all of it from the diffusion's perimeter).

The first run of the drawn structure gave a mean shift of out of -99.8 uV at tt and -115.6 uV at slow input-referred for a 5 mVpp sine at 40 Hz, against the project's 50 uV (signoff sim, lfp bench at tt and slow, 2 s run), with THD of 0.26 % and 0.36 %. vpl follows lout only through the replica's gate capacitance of a few pF, and the leakage compensator's junction and the estimated wire load put about 25 fF from vpl to fixed nodes, so vpl lagged lout by a fraction of a percent and the half on lout conducted a few percent more at positive swings. The compensator was taken off vpl and vpl's wire load moved to lout, as a wire inside a shield on lout would give. The shift was then 41.9 uV at tt, 38.1 uV at slow and 129.6 uV at fast (signoff sim, lfp bench, slow and fast on the schematic core).

Two halves of one device each conduct about 2.5 times what eight devices in series did at the same V_SG, so the production trim picked codes 2, 3 and 1 at tt, slow and fast (signoff sim, trim bench), and the replica fault could no longer be caught, because even a fifth of the conductance still reached 0.5 Hz at code 15. The dac's second mirror now divides by 40 instead of 16, and the trim picks codes 7, 9 and 5 with 1.032 Hz, 0.955 Hz and 1.055 Hz (signoff sim, trim bench). With the smaller current the shift at fast grew to 176.4 uV (signoff sim, lfp bench at fast), because the remaining error scales as the junction leakage over the saturation current. At a positive swing the saturated half on lout has its drain junction at pr_mid reverse-biased by the swing, and that leakage flows through the conducting half into inn; at a negative swing the mirror junction's leakage flows to lout instead. A p+ junction on vpl in an n-well on lout now leaks into vpl by the same junction law, so the half on lout conducts less as that leakage grows. With it 26 um wide the shift at fast was +64.5 uV, and at 18 um it is 2.6 uV (signoff sim, lfp bench at fast). At tt and slow the junctions leak a hundred times less and the cancellation hardly acts there.

The lfp bench gives, at tt, slow and fast:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - THD at out
     - 0.164 %
     - 0.383 %
     - 0.106 %
   * - Mean shift at out, input-referred
     - +11.0 uV
     - -2.30 uV
     - +2.55 uV
   * - THD at lout
     - 0.170 %
     - 0.157 %
     - 0.113 %
   * - Mean shift at lout
     - +1.077 mV
     - +0.081 mV
     - +0.239 mV

Each run is signoff sim of the lfp bench at that corner without mismatch. The mean walks to its level with the pseudo-resistor's large-signal time constant of about 0.4 s, so the bench runs for 2 s with the sine's amplitude rising over its first 5 periods, and a 0.5 s run reads about half of the settled shift. The bench takes about 80 s at each corner.

Two limits of the figure are not covered by a bench. The shift follows a difference of the two halves' saturation currents, about (pi/4) a epsilon at lout for a relative difference epsilon at an amplitude a of 0.25 V, so 2.5 % between the halves, about 1 mV of threshold, spends the whole 50 uV. The halves are single W = 1 um, L = 1 um devices, whose threshold mismatch is likely several millivolts (estimated, not run), so with mismatch the shift can reach a few hundred microvolts. At fast the figure rests on the cancellation of two junction leakages: the shift moved by about 30 uV for each micron of the dummy junction's width (signoff sim, lfp bench at fast with 18 um and 26 um), so a 20 % error in their ratio moves it by about 50 uV.

The planted replica fault now widens only the replica on ref, so only the half on inn loses its conductance. The model's best code then gives 0.244 Hz at tt (signoff sim of the model bench on a patched copy), and model_lower_corner fails beside model_trimmed_corner at 41.9 %, because the model bench drives vpl at vpr's distance under lout and so carries the slip into both halves.

Output stage for the 1 kHz input range and the multiplexed ADC
--------------------------------------------------------------

A 5 mVpp sine at 1 kHz swings lout by 0.25 V either side of ref, whose slope peaks at 1.57 V/ms. The earlier follower ran at 7.3 nA in weak inversion into 4.1 pF, so it slewed at 1.8 V/ms. Any weak-inversion follower that sets a pole alone slews at n U_T times 2 pi f_c, whatever its current, so more current or a larger capacitor does not help. Its source also ran out of headroom with lout 0.15 V above ref at ss 1.62 V 0 C.

The corner is now set by a push-pull pair on mid: an NMOS with its drain on vdd and a PMOS with its drain on vss, each in its own well on mid. A PMOS follower puts the NMOS gate (up) one V_SG above lout, and an NMOS follower puts the PMOS gate (down) one V_GS below it. At rest each device of the pair carries half a follower's current, about 4 nA, and both gm set the pole with 4.3 pF of MIM. A fast rise of lout turns the NMOS on exponentially and a fast fall turns the PMOS on, so the current into mid is not limited by the rest current. For a 0.5 V step of lout at ref the steepest slope of mid is 1.56 V/us rising and 1.43 V/us falling at tt, 1.39 V/us and 1.24 V/us at slow, and 1.75 V/us and 1.66 V/us at fast (block run: output stage with the bias block, lout from a source through 1 kOhm). That is about 800 times the sine's slope. The followers' source and sink copy weak-inversion diodes of the 7.3 nA stack, so they saturate within about 0.1 V of their rail. At slow, up sits 0.38 V under vdd at rest, and out keeps 0.17 V over vss with lout 0.25 V under ref (same block run). The stage is linear over ref +- 0.25 V there: the slope of mid against lout stays within 0.3 % of its value at rest, and a 0.25 V sine at 1 kHz on lout leaves 0.38 % THD at out (same block run).

The first cut held each follower's drain with a bootstrap device while the pair's drains sat at the rails. Drain-induced barrier lowering then moved the pair's current against the followers', and the rest current rose from 5.1 nA at slow to 7.2 nA at fast, which put the stage's own corner at 10.0 kHz, 12.2 kHz and 14.8 kHz (block runs). Each follower's drain now goes through a diode of the other type, which puts every terminal of each follower where its device in the pair has it, and the rest current is 3.8 nA, 4.0 nA and 4.2 nA at slow, tt and fast (block runs). The weak-inversion copies first had L = 1 um and drifted by 15 % over the corners; at L = 4 um they stay within 10 %. Drain-induced barrier lowering still takes about 3 % from the stage's gain, so the two stages now cost 0.46 dB at tt, 0.44 dB at slow and 0.53 dB at fast, against 0.15 dB before, and the gain is 39.52 dB, 39.54 dB and 39.43 dB (signoff sim, gain bench). The upper corner is 7.56 kHz, 7.07 kHz and 7.82 kHz (same runs).

The first power-down run of the new stage drew 30.9 uA at tt (signoff sim, pd bench on that netlist). The push device and the down follower's diode shared one switch to vdd, so held mid reached held down through the push device, the diode and the down follower. The push device now has its own switch, and the channel draws 2.68 nA at tt and 3.07 nA at fast in power-down (signoff sim, pd bench).

Behind the multiplexer the 2 pF arrives at up to vdd - 0.4 V, 0.9 V to 1.0 V above out, and must be taken down within a 1 us acquisition. The buffer's sink went from 2 uA to 4 uA, and the buffer is W = 100 um, L = 0.5 um, so that it stays in weak inversion and leaves the sink its headroom. The active power is 40.6 uW at tt (signoff sim, power bench). The first run of the adc_mux bench gave 34.8 uV at tt, with the sample ringing from -11 mV to +8 mV at out every 0.2 us after the slew (signoff sim, adc_mux bench with the trapezoidal rule). The ringing was the trapezoidal rule's, at the 0.2 us time step on a 0.9 V step, and the bench now integrates by gear. The worst sample is then 4.66 uV at tt, 2.32 uV at slow and 3.88 uV at fast, all from the highest arrival level, and the adc bench gives 1.88 uV, 2.08 uV and 2.07 uV (signoff sim, adc_mux and adc benches).

The thd bench puts a 1 kHz sine of 2.5 mV amplitude in series with the electrode. out carries 1.12 % THD at tt, 1.27 % at slow and 0.55 % at fast, and lout carries 1.12 %, 1.27 % and 0.51 % (signoff sim, thd bench), so the distortion is the pseudo-resistor's on lout, whose mean also falls by 36 mV, 45 mV and 13 mV. The row linearity_1khz stands on the pending list until the pseudo-resistor's repair. The amplitude at 1 % THD is 2.34 mV at tt, 2.14 mV at slow and 3.40 mV at fast (signoff sim, thd bench at amplitudes from 2.1 mV to 3.4 mV).

The upper corner at the crossings of the specification's ranges keeps the earlier picture, because the pair's gm still follows kT/q at a fixed bias current and the MIM load its own corner (signoff sim of the gain bench at each crossing of benches/review/crossings.toml):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Upper corner
   * - ss 1.62 V 70 C
     - 6.00 kHz
   * - ss 1.98 V 0 C
     - 7.40 kHz
   * - ff 1.62 V 0 C
     - 8.84 kHz
   * - ff 1.62 V 70 C
     - 7.54 kHz
   * - ff 1.98 V 70 C, res and cap high
     - 6.29 kHz
   * - ss 1.62 V 0 C, res and cap low
     - 8.80 kHz

Power-down and the recovery baseline
------------------------------------

Hold buffer in power-down
~~~~~~~~~~~~~~~~~~~~~~~~~

In power-down the sequencer holds track and rec high, while pd cuts vbn and leaves the hold buffer unbiased. buf and top, tied by S_zero, sank to 0.206 V at fast against ref at 0.99 V (signoff sim, wake bench at fast, with elec, buf, top and bottom probed from the power-down operating point). The electrode rested 2.799 mV below ref, only 19 uV below its recording level of 2.780 mV below ref, which the switches' junction leakage sets in both states, so the pull through the open switches onto the low buf was small. The kick was not: at wake the buffer lifted top by 0.784 V within 10 us, and C_H pushed the electrode up by 1.34 mV. The electrode then relaxed with its 0.2 s time constant, and out's error, input-referred against the recording level, went from -45.7 uV at 1 ms to +237 uV at 102 ms after release (same run, with the bench taken to 250 ms).

A transmission gate of L = 0.5 um now holds buf at ref while pd is high, and S_zero ties top to it, because track is high in power-down. The clamp sits on buf and not on top, so the sampled node gets no extra junction in hold. The electrode now rests 2.780 mV below ref in power-down and stays there through the wake, and C_H keeps its tracking charge. The worst output error from 1 ms to 250 ms after release is 27.6 uV at tt, 18.5 uV at slow and 41.7 uV at fast, the wake's own reset-release step as it decays (signoff sim, wake bench, row wake_drift). After 1 s of power-down that follows recording the same window gives 27.6 uV, 18.5 uV and 41.7 uV (signoff sim, sleep bench, row wake_drift_after_sleep). Power-down current is 2.68 nA at tt, 2.62 nA at slow and 3.09 nA at fast (signoff sim, pd bench), against 3.10 nA at fast before.

Time steps of the long wake runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A tran has one max step, and the drift window needs 250 ms. With a 50 us max step over the whole run the wake row read 53.7 uV at fast against 44.8 uV with 1 us steps (signoff sim, wake bench at fast on the netlist before the clamp), because the output settles in the first millisecond. The wake and sleep benches therefore put a pulse train on an unconnected node that sets a breakpoint every 4 us around the release, and ngspice starts each gap at a tenth of it, so the steps stay near 2 us there. A first train of zero pulse width set no breakpoints at all. Elsewhere the max step is 200 us, which reads within 0.33 uV of a run at 50 us over the drift window, and breakpoints every 2 us change the wake row by 0.006 uV (signoff sim, wake bench at fast). The wake bench now takes 15.6 s at tt, 17.9 s at slow and 15.8 s at fast for 250 ms, against 15.3 s, 17.7 s and 49.0 s for 1.2 ms before, and the sleep bench 51.7 s, 58.6 s and 30.2 s, against 317 s, 289 s and 234 s before (signoff sim). At fast the power-down operating point before needed gmin stepping around the floating buf.

Recovery against the recording level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The recovery bench woke the channel 2.2 ms before the stimulus and took its baseline just before blank, so the baseline carried the wake's reset-release step, which the restore's reset clears and its release repeats. A channel that has recorded for longer than the lower corner's 160 ms time constant carries no such step. The bench now takes its baseline from the same sample's recording operating point, and the row judges the worst distance from it from 1.0 ms after the second phase to the end of the run, 3 ms after the stimulus.

d_cosim runs Icarus only once. An operating point with the controls in the recording state, then alterparam and reset before the transient, stopped the sequencer with "This VVP simulation has already run and can not be reused", and so did an operating point followed by alter and the transient without reset (signoff sim, recovery bench at fast, both voided). Two bench sources now lift pd_b and rst_b by vdd for the first microsecond of the transient, so its own operating point is the recording state and its first point gives recording_out. From then on the sequencer's reset state powers the channel down and wakes it as before.

The second test spike, 1.0 ms after the stimulus, lies in the window. It is taken out by subtracting the first spike's response from the same run, less the straight line between the ends of its 1 ms span, so a drift under the first spike is not mistaken for its response. recovery_spike shows the two spikes equal within 0.0006 dB, about 0.01 uV input-referred. The residual is 24.7 uV at tt, 16.8 uV at slow and 35.6 uV at fast, and lout's jump at the restore's release is -2.41 mV, -1.65 mV and -3.56 mV, -24.0 uV, -16.5 uV and -35.3 uV input-referred (signoff sim, recovery bench), so without mismatch the residual is the release step. The old figures (0.64 uV, 0.24 uV and 8.5 uV over 8 mismatch samples, sign-off run) were the difference between two release steps. Over 8 mismatch samples at fast the residual is 12.4 uV to 111.7 uV, while the release step stays between -34.3 uV and -36.5 uV (signoff sim, recovery bench with 8 samples at fast). In the worst sample out is already 111.6 uV off the recording level before blank, because the wake's reset, like the restore's, clears the offset between lout and inn that the OTA's offset drives through the junctions on inn, as under "Reset loop with ain on the electrode" above. The row holds, and the figure is a real residual of a channel that has recorded for longer than the lower corner's time constant. The bench takes 130 s at tt, 182 s at slow and 132 s at fast, and 1106 s for the 8 samples at fast, against 104 s, 131 s and 158 s before (signoff sim, the same bench on the netlist and deck before this change).

The sleep bench's wake_after_sleep read 7.8 uV at tt, 11.1 uV at slow and 42.1 uV at fast before and reads 27.8 uV, 18.6 uV and 46.3 uV now, the same as the wake bench (signoff sim, sleep and wake benches). With the clamp nothing of the power-down is left in the channel at wake, so both benches see only the wake's release step. The lower figures before came from a kick that partly cancelled that step after 1 s of power-down, read with 20 us steps; the two causes were not run apart.

Model step run under the replica fault
--------------------------------------

The first sign-off run of the merged channel did not catch the planted fault replica_width_mistyped. With the replica ten times wider, the model's slowest codes at slow have corners near 0.01 Hz, whose step responses had not settled within the model's 60 s run, so the extraction stopped there and signoff counted the row as unmeasured, not as failed (sign-off run). The step run now lasts 200 s of model time, which settles a corner down to about 0.006 Hz. The faulted model then gives 0.176 Hz at slow (signoff sim of the model bench on a patched copy), and the unfaulted model's figures at tt are unchanged, 1.012 Hz and 1.51 % (signoff sim, model bench).

Electrode at wake
-----------------

The earlier sequencer held track and rec high in power-down and through the wake, so at release the electrode stayed on C1 through SW_rec and on C_H through S_in while the OTA and the hold buffer came up. inn and lout, in reset, swung by up to 170 mV and buf by 20 mV, and the electrode's interface node moved away from its level before release by up to 571 uV at tt and 1558 uV at fast within the first millisecond (signoff sim, wake bench at tt and fast with the interface written out, on the earlier RTL's timing).

The wake now keeps the electrode off both blocks until they are biased. Power-down itself is unchanged, with track and rec high, so S_zero ties top to the clamped buf, C_H keeps its tracking charge and the switches' junctions leave the electrode at its recording level. In the first slot after pd_req falls, pd stays high while rec and track fall, so SW_rec and S_in open while nothing moves. pd falls one slot later. The buffer then holds the power-down sample while both blocks settle, which takes about 7 us for buf and 30 us for inn and lout at slow. From 40 us after pd falls the buffer tracks the electrode with its own auto-zero, it samples at 180 us, drive takes ain to the sample at 190 us, and at 200 us SW_rec reconnects with ain at the electrode's level, as at the end of a restore. rst still falls 300 us after pd.

A first version reconnected SW_rec at 200 us from the power-down sample, without the second tracking phase. The hold buffer's sample, taken while it was unbiased, left buf 6.9 mV above the electrode at fast, because the pair's gate capacitance shares the sampled charge as the bias comes up. SW_rec then put 70 fC through C1 onto the electrode, the interface stepped by 105 uV and relaxed with its 0.2 s time constant, and wake_drift read 413 uV at fast (signoff sim, wake bench at fast with ain, buf, top, bottom, lout and inn written out). The electrode's rest level also depends on which switches touch it, because their junctions leak into the 200 MOhm leak of the electrode: with rec low and drive high for the whole of power-down the interface rested 1.1 mV from its recording level at fast (same run), so rec stays high in power-down.

The interface's largest excursion from its level 20 us before release, one slot before the wake's first edge, to 1 ms after release is now 38.6 uV at tt, 34.6 uV at slow and 40.6 uV at fast, and 38.7 uV, 34.7 uV and 40.6 uV after 1 s of power-down (signoff sim, wake and sleep benches, rows wake_electrode and wake_electrode_after_sleep). What is left is the charge of SW_rec's opening (-35 uV at slow, -40 uV at fast), of its closing (+52 uV and +64 uV) and of the second tracking phase (+13 uV and +15 uV), read from the wake bench at slow and fast with the nodes written out. The wake row reads 27.1 uV, 16.7 uV and 34.9 uV against 25.2 uV, 17.0 uV and 34.3 uV before, and wake_drift 27.3 uV, 14.9 uV and 34.9 uV against 25.1 uV, 16.3 uV and 34.2 uV (signoff sim, wake bench, and the sign-off run before). The recovery bench, which wakes the channel through the sequencer before its stimulus, gives a residual of 22.8 uV, 15.3 uV and 34.1 uV and a test spike within 0.0009 dB of the one before the stimulus (signoff sim, recovery bench), and a stimulus during the wake leaves 0.039 uV against the copy of the channel without it (signoff sim, recovery_wake bench at tt). At the six crossings outside the three corners the excursion is 33.8 uV to 47.6 uV, the largest at ss 1.98 V 0 C, with the wake row at most 28.6 uV and power-down current at most 4.03 nA (signoff sim of the wake and pd benches at each crossing; the crossings configuration now holds the row wake_electrode). A blank before the wake's slot 5 finds no auto-zeroed sample, so its discharge is skipped, as for a blank already high at wake. The model's wake deck (model/decks.py) drives the same sequence. Its regenerated parameters at tt and 37 C give a wake dip of -55.5 mV against -110.6 mV and a release step of -2.45 mV against -2.37 mV before, model_lower_corner reads 1.59 % and model_trimmed_corner 1.014 Hz (``make model-params``), and the sequencer bench on them gives the residuals above.

Start-up of the always-on reference
-----------------------------------

The earlier start-up coupled vdd's slope onto ref_kick through a 5 um x 5 um MIM capacitor and relied on a leaking PMOS to hold it up. With vdd ramped over 10 ms at fast, iref was still 140.5 mV from its steady level 10 ms after the ramp and had not settled 20 ms after it (signoff sim, startup bench with trise = 10 ms at fast, that netlist).

A copy of the reference's own current now charges start_level, held to vss by a 5 um x 5 um MIM capacitor. While start_level is below vdd a long PMOS with its gate on it feeds a diode, and two minimum NMOS devices that mirror the diode pull ref_g and ref_h low. Only the running reference charges start_level, so a supply that rises without it leaves start_level behind and the kick on, whatever the ramp. As start_level reaches vdd the source turns off and only leakage flows. Power-down current is 2.67 nA at tt, 2.60 nA at slow and 3.05 nA at fast, against 2.68 nA, 2.62 nA and 3.09 nA before (signoff sim, pd bench).

Two versions failed on the way. The first drove the two pull-down devices from an inverter on start_level and turned the kick off as soon as start_level passed the inverter's threshold. At fast that happened within 50 us of a 100 us ramp, with the reference far below its level, and the reference then climbed on its own with a time constant of about 2 ms, so settling took 14.1 ms after a 100 us ramp and 13.8 ms after a 10 ms ramp (signoff sim, startup bench at fast). The second had the diode and pull-down devices of L = 20 um. It settled within 7.3 ms at fast, but the operating point at slow no longer converged in the pd and startup benches, because a loop with no current and start_level at vdd was also a DC solution. Minimum pull-down devices and an off NMOS that leaks start_level towards vss while the loop carries no current remove that solution, and the operating point converges by dynamic gmin stepping at slow.

reference_startup now judges ramps of 100 us, 1 ms, 10 ms and 100 ms at each corner, and each run lasts 20 ms after its ramp, with the step held to a hundredth of the ramp or 20 us. The settling times are 4.68 ms, 5.01 ms, 6.75 ms and 0 ms at tt, 4.47 ms, 4.38 ms, 5.25 ms and 0 ms at slow, and 3.96 ms, 5.05 ms, 4.95 ms and 0 ms at fast. After a 100 ms ramp the reference is already within its band when the ramp ends (signoff sim, startup bench). At the six crossings outside the three corners the four ramps settle within 0 ms to 7.24 ms, the longest at ff 1.62 V 70 C after the 10 ms ramp (signoff sim of the startup bench at each crossing of benches/review/crossings.toml, whose reference_startup row now runs the four ramps). One run takes 19.2 s, 20.9 s, 13.6 s and 11.8 s of CPU at tt for the four ramps (signoff sim under /usr/bin/time, user plus system), so the bench costs about 65 s of CPU a corner against one run of about 19 s before.

Upper corner at the crossings
-----------------------------

The push-pull pair runs at a share of ibias, so its gm follows 1/T, and the upper corner falls from cold to hot. At the crossings it is 6.00 kHz at ss 1.62 V 70 C and 6.29 kHz at ff 1.98 V 70 C with res and cap high, and 8.83 kHz at ff 1.62 V 0 C and 8.80 kHz at ss 1.62 V 0 C with res and cap low (signoff sim of the gain bench at each crossing of benches/review/crossings.toml). The two extremes at ss and 1.62 V differ by 1.465, of which about 1.26 is kT/q from 0 C to 70 C and the rest the MIM's own corner, so a bias that removed half the temperature term would bring every crossing inside 6.4 kHz to 8.6 kHz. Three attempts were run, and none is kept.

1. The follower leg was fed from 37 unit copies of the always-on reference's PMOS side, through a switch opened by pd, instead of from vbp. The corner fell to 3.22 kHz to 7.07 kHz, 4.07 kHz at tt, and its spread grew: the reference's current falls by about 22 % from 0 C to 70 C at ff and stays within 2 % at ss, so it does not rise with temperature (signoff sim of the gain bench at the crossings).
2. The leg from vbp was kept, and two sink units of the reference, cascoded and switched by pd, took their share out of it, so that the leg rises where the reference falls. The corner was 4.97 kHz to 7.14 kHz, 6.23 kHz at tt (same runs). Scaling that share linearly from these two runs, the smallest ratio of the highest to the lowest crossing is 1.37, above the 1.34 that the band allows.
3. The leg was made of the vbp share, 42.5 PMOS copies and 16 NMOS sinks of the reference, the mix that a linear fit of the two runs above put at a ratio of 1.27. At 0 C the sinks took more than the other two supply, the leg collapsed and the gain fell to 8.2 dB to 38.9 dB (same runs), so the fit does not hold and the mix would in any case rest on the difference of large mirrored currents.

The kit's transistors give no conductance that is flat in temperature, so neither a weak-inversion difference over a MOS resistor nor the existing reference gives a current that rises with T, and the output stage is back to its share of ibias. upper_corner_crossings stays on the pending list with 6.00 kHz to 8.83 kHz.
CI time of the recovery bench
-----------------------------

The recovery bench ran for 176 s at tt and about 200 s at slow and fast, and its 24 mismatch runs took about 1.3 hours of CI's 3 hours of CPU. Its 100 kHz clock came from an analog pulse source through a bridge into the sequencer, and every 10 us period was cut into about 36 time points by the source's corners and the bridge's threshold crossings (21,500 points in 6 ms at tt). The clock reaches only the RTL, so it is now an XSPICE digital oscillator. On its own that gave "time reversal" errors from d_cosim at slow, because an analog step that ngspice rejected had already crossed an event that Icarus had run, so a pulse source connected to nothing puts a breakpoint on each rising clock edge. With a 2 us step limit the run has about 11,700 points and takes 76 s to 84 s a corner. The residual reads 22.861 uV, 15.251 uV and 34.953 uV at tt, slow and fast against 22.865 uV, 15.346 uV and 34.939 uV before, and the release step moves by at most 0.04 uV (signoff sim, recovery bench on both decks).
Range stage repairs
-------------------

Recovery over windows
~~~~~~~~~~~~~~~~~~~~~

channel_residual, train_recovery and recovery_during_wake each read out at one instant, 1.0 ms after the stimulus, so a residual that grew later passed them. Each now takes the worst error over a window that starts 1.0 ms after the stimulus, as the recovery row does. The channel bench runs to 3 ms after the stimulus and takes its second test spike out with the first one's response. The train bench writes out and benches/figures.py judges each stimulus from 1.0 ms after it to 1 us before the next blank, where the next reference is read, and the last one to the end of the run. The wake-recovery bench runs to 3 ms after the stimulus against its quiet copy. The table gives the instant before and the window now, at code 7 before and at the corner's trim code now (signoff sim, channel, train and recovery_wake benches, the figures before from the same benches on the commit before this change).
Pseudo-resistor under field potentials over mismatch
----------------------------------------------------

A 5 mVpp field potential swings lout by about 0.25 V either side of ref, far beyond the few U_T over which a half of the pseudo-resistor conducts linearly. The pseudo-resistor then acts as two current limits, the half on lout at positive swings and the half on inn at negative ones, and lout's mean settles where their charges balance over a period. For a relative difference epsilon between the two limits that is about (pi/4) a epsilon at lout for an amplitude a, or 1.96 mV input-referred for each unit of epsilon at a = 0.25 V, so lfp_shift's 50 uV allows epsilon up to 2.5 %. Three things set epsilon:

- The halves' threshold mismatch against their replicas. The kit gives pfet_01v8 a threshold mismatch of 5.86 mV um over the square root of the gate area, so two W = 1 um, L = 1 um halves differ by about 8 mV (one sigma), about 25 % of a weak-inversion saturation current. The replicas are hundreds of times larger and add almost nothing.
- inn's distance from ref. The half on inn has its source on inn and its gate a replica's V_SG under ref, so the OTA's offset and inn's own swing at 40 Hz enter its current as exp(v/U_T), 2 % for 0.5 mV.
- The dac's two branches. vpr - ref and vpl - lout differ by 0.01 mV to 0.57 mV over the 8 samples (op print of the lfp bench at tt), 0.3 % to 1.7 %.

Matching alone would need halves of several hundred um2, each with replicas at the same L, which rules it out as a full fix. On the signed-off channel the mean shift over 8 mismatch samples is 42.2 uV to 831.8 uV at tt, with the nominal design at 11.1 uV (signoff sim, lfp bench with 8 samples at tt, 2 s run), and lout's mean was still moving at the end of the run in the worst samples.

Three structures were run:

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Attempt
     - Mean shift at tt, input-referred
     - Result
   * - 1. Halves and replicas at L = 4 um, replicas still 1940 um wide
     - 47.2 uV to 176.3 uV over 8 samples, signed sigma 127 uV against 410 uV before, nominal 8.9 uV (signoff sim, lfp bench with 8 samples at tt, 2 s run); nominal 8.93 uV in a 4 s run
     - Kept, with the replicas widened to 2800 um, which puts 1 Hz back at code 7
   * - 2. Halves and replicas at L = 16 um, replicas 1940 um wide
     - 6.8 uV to 334.3 uV over 8 samples, nominal 194.0 uV (signoff sim on the schematic core, lfp bench with 8 samples at tt, 2 s run)
     - Dropped. The spread is no narrower than at L = 4 um, the nominal design shifts, and each replica would take 31000 um2 of gate
   * - 3. One W = 1 um, L = 1 um device between inn and lout with its n-well on ref, whose gate joins both replicas (the replica on lout with its n-well on ref too), so that it sits a V_SG under the higher of ref and lout and one device limits both signs
     - 1927 uV without mismatch, THD 0.84 % (signoff sim on the schematic core, lfp bench at tt)
     - Dropped. The joint gate carries both replicas' gate capacitance of several pF, and only the replica whose source rises charges it, so the gate lags lout by about 0.1 V on the way up and stays high after each peak

A structure whose every element conducts oddly by its own symmetry, as in Djekic et al., needs a gate bias that follows each internal node, and a replica cannot sit on inn or on an internal node because its dac current would flow there. A balance trim would need a second code for each channel, a step in the production trim and a bench that trims each mismatch sample. Neither was built.

The kept design has W = 1 um, L = 4 um halves, and 280-finger replicas of 10 um at L = 4 um, so each replica has 11200 um2 of gate against 1940 um2 before. The leakage compensator on vpr was first scaled with the replica's drain, from 26 um to 37.5 um, which left a mean shift of -47.6 uV at fast without mismatch (signoff sim, lfp bench at fast, 2 s run), just inside the 50 uV. The compensator on vpl hardly moves it there, -40.2 uV at 24 um and -37.8 uV at 30 um against 18 um, because the replica on lout already runs only 0.06 V to 0.10 V under lout at fast. The compensator on vpr does: -47.6 uV, +6.4 uV and +80.2 uV at 37.5 um, 45 um and 55 um (same bench, each on a copy with that width), so it is now 44 um. Widening the replicas lowers the halves' current at each code by about a third, and the nominal shift at tt rose with it from 8.9 uV to 28.1 uV (signoff sim, lfp bench at tt, 2 s run, before and after); the cause of that systematic part was not separated. The production trim picks codes 7, 9 and 5 at tt, slow and fast with 1.031 Hz, 0.968 Hz and 0.983 Hz, and with those codes the corner is 1.947 Hz, 1.624 Hz and 2.150 Hz at 0 C and 0.750 Hz, 0.693 Hz and 0.752 Hz at 70 C (signoff sim, trim bench at each corner). The spread over temperature is wider than at L = 1 um (1.52 Hz to 1.93 Hz at 0 C and 0.79 Hz to 0.82 Hz at 70 C, sign-off run), still inside the 0.3 Hz to 3 Hz of the stretch rows.

With mismatch, lout's mean takes longer than 2 s to reach its level. The nominal design settles with a time constant of about 0.9 s, of the order of a / (8 U_T f_c) = 1.2 s for a current limit, and read 28.1 uV at 2 s and 31.3 uV at 6 s at tt with the 37.5 um compensator (signoff sim, lfp bench at tt with tstop = 2 s and 6 s). In three of the 8 samples at tt the mean instead walked at a steady 0.4 mV/s to 0.5 mV/s at lout for some seconds and then stopped, and in sample 8 it had not stopped at 6 s (lout's mean in 0.25 s blocks of the same run). The cause of this walk was not found. ``make lfp-mismatch`` runs the lfp bench with 8 samples at tt, slow and fast with tstop = 6 s (LFP_SECONDS), which gives on the kept design:

.. list-table::
   :header-rows: 1

   * - Row
     - tt before
     - tt now
     - slow before
     - slow now
     - fast before
     - fast now
   * - channel_residual
     - 23.82 uV
     - 23.89 uV
     - 16.35 uV
     - 16.36 uV
     - 32.94 uV
     - 33.23 uV
   * - train_recovery
     - 28.68 uV
     - 28.69 uV
     - 19.69 uV
     - 19.93 uV
     - 73.10 uV
     - 73.25 uV
   * - recovery_during_wake
     - 0.039 uV
     - 0.142 uV
     - 0.035 uV
     - 0.126 uV
     - 0.050 uV
     - 0.187 uV

At tt the code is the same, so the change there is the window's. The channel's and the train's residual is largest at 1.0 ms and decays after it, because the restore's release step relaxes with the lower corner's time constant while the electrode drifts back by about 3 uV/ms input-referred at tt (train bench before). The difference from the quiet copy grows to about four times its value at 1.0 ms by the end of the window, still under 0.2 uV.

The channel bench had a 0.5 us max step from its tstep. A 2 us max step reads channel_residual 23.891 uV at tt against 23.833 uV on 0.5 us steps over the same window, and a 5 us max step 23.784 uV, while spike_change_db moves from 0.0011 dB to 0.0002 dB and 0.0030 dB (signoff sim, channel bench at tt). The bench runs on 2 us. The train bench was tried on a 2 us max step as well and the restore error of one stimulus went from 26.9 uV to 31.2 uV, train_recovery from 28.69 uV to 29.51 uV and the second stimulus from 25.46 uV to 29.30 uV (signoff sim, train bench at tt), because the restore's error is a few tens of microvolts out of a stimulus excursion of 0.4 V on the interface. The train bench therefore keeps its 0.5 us steps. The wake-recovery bench reads 0.1420 uV on a 2 us max step against 0.1426 uV on 0.5 us (signoff sim, recovery_wake bench at tt), and runs on 2 us. Its steps are set mostly by the edges of the 100 kHz clock.

CPU time of one run, user plus system as /usr/bin/time reports around ``signoff sim`` of the one bench at one corner, on a machine shared with other runs (the same deck varied by up to 20 % from run to run):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt before
     - tt now
     - slow before
     - slow now
     - fast before
     - fast now
   * - channel
     - 45.3 s
     - 25.9 s
     - 46.4 s
     - 32.8 s
     - 49.3 s
     - 28.7 s
   * - train
     - 189.5 s
     - 179.3 s
     - 186.4 s
     - 185.4 s
     - 179.5 s
     - 187.0 s
   * - recovery_wake
     - 162.5 s
     - 253.1 s
     - 186.2 s
     - 261.7 s
     - 144.6 s
     - 216.7 s

CI runs the channel bench 27 times (8 mismatch samples and one nominal run at each corner), so the shorter steps save about 500 s of CPU. recovery_during_wake runs at tt alone, where the longer window costs about 90 s.

Trim code at each corner
~~~~~~~~~~~~~~~~~~~~~~~~

The channel benches ran code 7 at every corner, while the production trim picks code 7 at tt, 10 at slow and 5 at fast (trim bench of the sign-off run). benches/trim_code.spice now chooses the code from the corner's vdd, because a deck is given the supply and the temperature but not the corner's name, and every bench that holds the channel at a fixed code includes it and prints trim_code. The trim, trim_sweep and model benches step the codes themselves and still override it with alterparam. The operating review bench holds code 7, because its rows read the dac at that code. A configuration whose corners pair a supply with another process, such as the crossings, sets trim_code in its corners' params, because signoff writes those after the deck and the last .param wins. Until that is done, the crossings take the code by their supply alone.

On the L = 4 um pseudo-resistor the trim picks code 7 at tt, 9 at slow and 5 at fast (signoff sim, trim bench at each corner), so benches/trim_code.spice now sets code 9 at slow. The figures in the table below were run on the L = 1 um halves at code 10.

The table gives the rows that moved by more than a few percent, and the mismatch run of channel_residual. The figures before are from the sign-off run at code 7, and those now from signoff sim at the trim's code without mismatch, unless the row says otherwise.

.. list-table::
   :header-rows: 1

   * - Row
     - slow, code 7
     - slow, code 10
     - fast, code 7
     - fast, code 5
   * - lfp_shift
     - 0.98 uV
     - 23.3 uV
     - 1.96 uV
     - 56.6 uV
   * - lfp_thd
     - 0.157 %
     - 0.175 %
     - 0.110 %
     - 0.086 %
   * - train_recovery
     - 19.69 uV
     - 19.93 uV
     - 73.10 uV
     - 73.25 uV
   * - channel_residual, 8 mismatch samples
     -
     -
     - 112.4 uV
     - 134.8 uV

The wake, wake drift, drift, noise, upper corner, supply rejection, phase margin, linearity, power-down current, reference start-up and adc_mux rows moved by less than 1 % or by less than 0.5 uV (signoff sim of each bench at slow and fast). wake_vpr rose from 0.020 mV to 0.025 mV at slow and from 0.021 mV to 0.032 mV at fast, against its 6 mV (signoff sim, wake bench). At fast the lower code raises the pseudo-resistor's resistance and with it lout - inn, which each reset clears, so the worst mismatch sample of channel_residual went from 112.4 uV (sign-off run, code 7, at the 1.0 ms instant) to 134.8 uV (signoff sim, channel bench with 8 samples at fast, code 5, over the window). Over the same 8 samples the window and the instant differ by at most 0.8 uV, so the rise is the code's.

lfp_shift is not met at fast on the nominal design at the trimmed code: 56.6 uV against its 50 uV, where code 7 gave 1.96 uV. The dac's lower current at code 5 lowers the current at which each half of the pseudo-resistor saturates, and a 5 mVpp sine at 40 Hz swings lout by 0.25 V either side of ref, so the mean of lout moves by -5.6 mV and out's mean by -56.6 uV input-referred (signoff sim, lfp bench at fast). This is the cause that R29 names for the mismatch samples, now met on nominal devices at the code the trim picks. The row stands on the pending list with this figure. The fix is the pseudo-resistor's repair for field potentials (R29), which is being made apart from this change, so no attempt was made here.

vpl after wake
~~~~~~~~~~~~~~

vpl is the gate of the pseudo-resistor's half on lout and is held to lout only through its replica's gate capacitance, so after power-down it is judged as vpl - lout against its value at the recording operating point. After wake vpl - lout stays within 0.366 mV of its recording value at tt, slow and fast from 500 us to 1 ms after release (signoff sim, wake bench), and within 0.359 mV after 1 s of power-down that follows recording (signoff sim, sleep bench). At the recording operating point vpl - lout is -0.315 V at tt, -0.423 V at slow and -0.072 V at fast (same runs).

Time-out of the adc bench
~~~~~~~~~~~~~~~~~~~~~~~~~

The adc bench had 5 minutes and takes about 300 s of CPU at tt and 330 s at slow and fast. On the shared machine the unchanged deck stopped at its time-out after 303 s at tt, while the deck with the trim code finished in 299 s with adc_sampling at 1.57 uV (signoff sim, adc bench at tt, both decks run side by side), and all three corners stopped at the time-out inside a run of several benches on two cores. With 10 minutes adc_sampling reads 2.08 uV at slow and 2.04 uV at fast (signoff sim, adc bench), against 2.08 uV and 2.07 uV at code 7 (sign-off run). The bench now has 10 minutes. The deck is unchanged apart from the trim code, so its time is not the code's.
   * - Corner
     - Without mismatch
     - 8 mismatch samples
     - THD over the samples
   * - tt
     - 32.7 uV
     - 14.1 uV to 215.7 uV
     - 0.130 % to 0.190 %
   * - slow
     - 12.0 uV
     - 37.3 uV to 240.7 uV
     - 0.138 % to 0.194 %
   * - fast
     - 14.8 uV
     - 87.1 uV to 383.5 uV
     - 0.091 % to 0.129 %

Each figure is signoff sim of the lfp bench with 8 samples and tstop = 6 s at that corner. At fast every sample's mean moved by less than 0.1 mV at lout (1 uV input-referred) over the last second, but samples 7 and 8 at tt and samples 3 and 1 at slow were still walking at 0.4 mV/s, 0.8 mV/s, 0.84 mV/s and 0.2 mV/s at lout (lout's mean in 0.25 s blocks of the same runs), so their figures are not final and a run twice as long was not made. The spread at fast is the widest, which suggests that the junction leakage on pr_mid and on the replicas' drains adds its own mismatch to the halves'. That was not run apart.

One lfp run of 2 s without mismatch took 95.2 s of CPU at tt, 120.6 s at slow and 112.7 s at fast on the kept design, and 71.6 s, 80.6 s and 75.3 s with the 37.5 um compensator (/usr/bin/time around signoff sim). The two sets were run while the machine carried different loads from other runs. A 6 s run took 200 s to 270 s at tt and about 290 s at slow and fast. A run of 8 samples at every corner that settles would take about 2 CPU hours, which CI's 3 hour budget cannot hold beside its other benches, so lfp_shift in CI stays on nominal devices with the 2 s run. It reads 29.3 uV at tt, 11.0 uV at slow and 5.5 uV at fast on the kept design (signoff sim, lfp bench without mismatch), and lfp_shift_mismatch stays on the pending list with the figures above.

The other rows on the kept design, each from signoff sim at tt, slow and fast without mismatch unless said: noise 5.96 uVrms, 5.86 uVrms and 6.17 uVrms; wake 24.9 uV, 17.8 uV and 34.1 uV; wake_drift 24.8 uV, 17.6 uV and 34.1 uV; recovery residual 22.5 uV, 16.1 uV and 34.1 uV; linearity_1khz 0.290 %, 0.375 % and 0.243 %; lfp_thd 0.173 %, 0.170 % and 0.107 %; trim_monotonic 0 at every corner (trim_sweep bench); gain 39.457 dB to 39.529 dB over 16 samples at tt (gain bench). lout - inn at the operating point is -0.149 mV, -0.109 mV and -0.176 mV at 37 C and -0.122 mV, -0.182 mV and -0.111 mV at 70 C (trim bench). The model bench at tt picks code 7 with 1.022 Hz against 0.999 Hz on the transistors, 2.25 %, and with the planted replica fault it gives 0.262 Hz at tt and 0.351 Hz at fast at code 15, so model_trimmed_corner still catches it (signoff sim of the model bench on a patched copy). ``signoff run signoff/lna.toml`` passes DRC, LVS and extraction on the redrawn core, catches its planted fault, and gives core_gain 39.91 dB to 40.00 dB over its 48 runs.

Leakage compensator at the trimmed code
---------------------------------------

The vpr compensator was sized at code 7, while the trim picks code 5 at fast on the L = 4 um pseudo-resistor (code 7 at tt, 9 at slow). The junction leakage into vpr and vpl stays the same at every code while the dac's current scales with it, so the balance between the halves moves with the code at 70 C. With the 44 um compensator the lfp bench read -119.6 uV at fast at code 5, against -5.5 uV at code 7, and 28.9 uV at tt and -7.8 uV at slow at their codes (signoff sim, lfp bench, 2 s runs). A first run of this check gave 1142 uV at fast, because the run folder still held the lna layout drawn before the L = 4 um change, and it was discarded.

The vpl compensator hardly moves the figure at code 5: -133.6 uV and -122.9 uV at 1 um and 6 um against -119.6 uV at 18 um (signoff sim, lfp bench at fast, each on a copy with that width). The vpr compensator does: -21.6 uV at 56 um and +49.3 uV at 64 um. It is now 58 um, which gives at fast:

.. list-table::
   :header-rows: 1

   * - Code
     - 4
     - 5 (trimmed)
     - 6
     - 7
   * - lfp_shift
     - -56.9 uV
     - +0.4 uV
     - +54.2 uV
     - +116.8 uV

(signoff sim, lfp bench at fast with trim_code = 4 to 7). The trim still picks codes 7, 9 and 5 at tt, slow and fast, with 1.037 Hz, 0.973 Hz and 0.996 Hz at 37 C, 0.89 Hz, 0.82 Hz and 0.93 Hz at 70 C and 1.95 Hz, 1.62 Hz and 2.16 Hz at 0 C (signoff sim, trim bench). At tt and slow the leakage is far below the dac's current, so the compensator does not move their figures. At ff and 70 C a channel whose mismatch makes the trim pick code 4 or 6 shifts by about 55 uV under a 5 mVpp field potential before its own mismatch is counted, so the compensation holds at one code only. The mismatch figures of ``make lfp-mismatch`` above were run at code 7 at every corner with the 44 um compensator, and were not run again at the trimmed codes.

CI time after the range stage
-----------------------------

The first clean-clone CI run after the range stage's repairs was green (SIGNOFF PASS on both configurations) in 29.5 minutes on 8 cores, but took 11,095 s of CPU (user plus system, /usr/bin/time), 3.08 hours against the 3 hours that CI may use. Timed from their run folders in that run, the heaviest benches were recovery (2,177 s over 24 runs), drift (1,326 s over 9), adc (1,156 s over 3), adc_mux (843 s over 3), train (647 s over 3) and channel (596 s over 27). With eight runs at once every run is slower than alone: the adc bench took 385 s a corner there against 248 s alone.

Three benches were made cheaper, each checked against the deck before it (signoff sim without mismatch):

- The drift bench's slow tail runs on a 200 us maximum step instead of 20 us. The peak moves by 0.006 uV at tt and 0.011 uV at fast, and two runs take 214 s instead of 318 s.
- The channel bench raises blank 1.5 ms after the start instead of 2.5 ms, still 1 ms after the first test spike, and runs 1 ms less. The residual reads 23.53 uV, 16.61 uV and 32.32 uV at tt, slow and fast against 23.59 uV, 16.36 uV and 32.32 uV.
- The recovery bench puts its first test spike at 0.9 ms and blank at 1.9 ms instead of 1.5 ms and 2.5 ms, 0.56 ms after the wake's reset release, and runs 0.6 ms less. The residual reads 22.38 uV, 15.75 uV and 33.09 uV against 22.49 uV, 15.79 uV and 33.13 uV. The spike response that is subtracted from the window now has its two ends pinned at zero offset and at the span, because with the earlier spike the span's start no longer fell on a time point and the figure script stopped with "0 s is outside the waveform". On the old timeline the pinned ends leave every figure unchanged.

Two other savings were tried and dropped. A 0.4 us maximum step in the adc and adc_mux benches moved the worst sample from 1.87 uV to 25.8 uV and from 4.73 uV to 5.64 uV at tt, so those benches keep 0.2 us. Breakpoint pacers around each stimulus of the train bench with a 20 us step between them kept its figures within 0.8 uV but took as long as 0.5 us steps throughout (451 s for tt and fast).

Wake over mismatch at the trimmed codes
---------------------------------------

CI judges the wake rows on nominal devices. Run once outside CI on the final netlist (signoff sim, wake bench with 8 mismatch samples at tt, slow and fast, codes 7, 9 and 5), the wake row reads at most 29.6 uV, 17.7 uV and 178.7 uV, wake_drift 29.8 uV, 17.1 uV and 178.0 uV, wake_electrode 38.7 uV, 34.8 uV and 41.5 uV, wake_vpr at most 0.011 mV and wake_vpl at most 1.31 mV (slow). Every sample holds its limit, but at fast the worst sample comes within 22 uV of the 200 uV of the wake row. As with recovery at fast, the wake's reset clears the offset between lout and inn that the OTA's offset drives through the junctions on inn, and code 5 raises the pseudo-resistor's resistance and with it that offset. The sleep bench was not run with mismatch.

Wake soon after power-up
------------------------

Every wake row starts from an operating point, so none of them saw a channel released soon after its supply came up. The powerup bench ramps the supply from 0 V in 100 us with no initial condition, holds the pins in the sequencer's reset state, releases pd_req 20 ms after the ramp with the wake bench's sequence, and judges out from 500 us to 2 s after release against the recording level (row wake_after_powerup). On the netlist before this change it read 164.1 uV at tt, 176.9 uV at slow and 2076 uV at fast, and 1953 uV to 2233 uV at the five 70 C crossings of the crossings configuration (signoff sim, powerup bench). Two causes add up there.

- vpr and vpl. Each replica's gate carries about 34 pF, and as a diode it moves on the dac's few pA, with a small-signal time constant of 0.1 s to 0.2 s near its level. Before that, the dac's own output mirror gate (48 units of 0.6 um x 20 um) charged from the 9.5 pA of one pgate copy and took 20 ms to 30 ms at tt. At release vpr was still 226 mV, 368 mV and 466 mV short of its level at fast, tt and slow, and the pseudo-resistor was off.
- The electrode. The n+ diffusions of SW_rec, SW_dis, SW_drive and S_in leak 1.56 times as much as their p+ ones at every temperature and process (block run of one switch's junctions), so at 70 C the channel drew 13.9 pA from the electrode and rested it 2.78 mV off ref across its 200 MOhm. After the ramp that polarization builds with the electrode's own 0.2 s, and the channel records it. With both gates held at their recording levels by ideal switches until release (a run outside the project on a copy of the trim dac), the row still read 954 uV at fast.

The electrode got a p+ balance: an off W = 100 um PMOS with both diffusions on elec in an n-well on vdd, which returns 14.0 pA at 70 C. With it and the gates held the row read 32.8 uV at fast (same kind of run).

For the gates, three attempts were run on the channel at fast before the kept design.

1. A PMOS on each gate, W = 10 um, L = 0.15 um, pulled both gates towards vss until a MIM timer charged from the reference. The gates were overdriven instead of short, and the row read 664 uV. Its diffusions in n-wells on the gates also moved vpl's operating point at fast from 50 mV to 69 mV under lout.
2. The same pull on vpr alone gave 829 uV, with vpr 65 mV overdriven at release.
3. A follower from each replica's drain to its gate while a timer ran, with a follower on the mirror's gate and a boost current on the drain. The boost's park was driven by the boost's own signal, so as that signal fell it pulled the drain up through the still-closed switch, vpr rang to 126 mV short and the row read 1257 uV. A boost leg of W = 0.42 um at L = 20 um also stopped the operating point at slow, as the dac's units did before they were made 0.6 um wide.

The kept design takes each of those apart. A follower drives the mirror's gate from its units' drains, so the dac current is up within about 1 ms of the reference; the units' drains now sit near the outputs' V_DS instead of at V_GS, which lowers the dac current by about 4.5 %, and the trim picks code 10 at slow instead of 9, and still 7 at tt and 5 at fast, with lower corners of 0.996 Hz, 0.998 Hz and 0.949 Hz (signoff sim, trim bench, on the final netlist). In power-down, until eight series pgate units have charged an 11 um x 11 um MIM capacitor (about 0.2 s from the reference's start), each replica's drain is cut from its gate and a five-transistor follower at about 0.1 uA drives the gate from the drain, so the dac current has only the drain's junction to move. For the first 4 ms a boost leg adds about an eighth of iref to each drain; its select switch opens before a PMOS parks it at vdd, two inverters later. The window also ends when pd falls, because the follower on vpl would hold vpl against lout while the channel records, and the runs of that version at slow and at ff 1.62 V 70 C had not ended after 14 minutes. Each diode then closes through an NMOS link.

On the kept design the row reads 36.0 uV at tt, 23.8 uV at slow and 33.1 uV at fast, and 18.9 uV to 28.3 uV at the five 70 C crossings, whose trim code follows the supply (signoff sim, powerup bench in signoff/fusrec.toml and in benches/review/crossings.toml, on the netlist with the followers' outputs parked). vpr is within 6 mV of its recording level 9.1 ms to 13.9 ms after the ramp and within 1 mV 11.8 ms to 19.0 ms after it at every one of those eight runs, and at release it is within 0.78 mV. vpl follows it at tt and slow, within 6 mV by 12.2 ms and 10.7 ms and within 1 mV by 20.2 ms and 20.0 ms. At 70 C vpl's replica draws most of its dac current from its drain junctions, its channel carries little, and the boost overdrives vpl by 25 mV to 140 mV. Held in power-down the follower brings it within 6 mV in about 0.1 s (block run of the trim dac), but a release at 20 ms closes the diode first, and vpl then needs 0.94 s to 1.77 s to come within 6 mV, and more than 2 s at ss 1.62 V 70 C and tt 1.62 V 70 C, where it is still 25.0 mV and 8.2 mV off 2 s after release (same runs). Before this change it came from the short side and was within 6 mV in about 0.75 s at fast. The row holds throughout, because at 70 C vpl moves out far less than vpr (the ideal-switch runs gave 954 uV with vpl held and 964 uV with vpl left 47 mV short). A junction that would take the boost of vpl away at 70 C was tried: its own capacitance, charged from the feed of four pgate units, delayed vpl's boost by about 4 ms at tt, vpl was 180 mV short at 20 ms there (block run), and it was dropped. Released 1 ms after the ramp, before the reference has started, at fast the row reads 33.5 uV after a 1 us ramp and 63.8 uV after a 10 ms ramp, against 2.22 mV and 1.90 mV before this change, with vpr still 91 mV and 65 mV off at release (signoff sim, powerup bench at fast with --at trise and twait; the figures were taken from the runs' waveforms by the bench's own powerup_figures with the release time given, because the post evaluates the deck's own .param line for trise and twait, while ngspice kept the values that --at writes before it). The open item powerup_vpl_hot keeps this case. The powerup bench divides by the nominal 89.1, as the wake bench does, not by a gain measured in its own run. Over 4 mismatch samples a corner at the corner's trim code, not each sample's own, the row reads 33.2 uV to 43.7 uV at tt, 21.3 uV to 31.0 uV at slow and 18.3 uV to 94.3 uV at fast, and vpr is up to 6.96 mV off its level at release in one tt sample (signoff sim, powerup bench with --samples 4 --seed 1). CI runs the bench on nominal devices only.

The window costs simulation time wherever the channel is simulated. A channel's operating point takes 11.5 s at tt instead of 5.0 s, because dynamic gmin stepping needs more steps and, with the electrode's balance, fails over to true gmin stepping, and the adc_mux bench's transient takes about 10 % longer (ngspice runs of the bench's own deck on both netlists, 0.6 ms of its 1.5 ms). The first CI run on this design stopped the adc_mux bench at its 5 minutes and the model command at its 10. The next, on the clean clone of this machine, stopped the train bench at its 10 minutes and took 30,745 s of CPU in 76.8 minutes (/usr/bin/time). On this machine the train bench's deck took 482 s alone on the netlist before the window and 552 s on this one (ngspice, both at once), where a CI run before the window timed it at 215 s a corner, so run times differ by more than two between machines. Every time-out is now tripled (patience = 3), and adc_mux, which simulates two channels as the adc bench does, gets its 10 minutes. With that, the clean-clone CI run of commit eb13194 was green (SIGNOFF PASS on both configurations) in 92.8 minutes and 37,248 s of CPU, with two powerup runs beside it for its first 15 minutes (/usr/bin/time). The model's parameters at tt and 37 C were extracted again (make model-params): the pseudo-resistor's table moved by under 5 %, the loop gain from 331.7 to 328.5, and the hold droop from -0.011 V/s to -0.111 V/s, 7.6 uV over the deck's 69 us hold window; the cause of that droop change was not traced.

LNA loop in the wake
--------------------

In the wake's slots 1 to 19 the LNA is biased and in reset while SW_rec and SW_drive are both open. With ain floating, C1 no longer loads inn, and the reset loop through the minimum switch sees only inn's own capacitance. Since the 3.6 pF on lout went (section "Reset loop with ain on the electrode"), lout has no compensation of its own, and that loop crosses over at 3.7 MHz at tt and 2.7 MHz at slow and at ss 1.62 V 0 C with res and cap low. None of the project's benches had that state: the stability bench always drives ain, and it injects at the OTA's reference input, which leaves out the loading of the input pair's gates.

The loop was broken at the gates of the OTA's input devices on inn by Middlebrook's double injection, on a copy of the extracted lna netlist with those 112 gates moved to a node of their own (block runs outside the project, with the other blocks as schematics and each corner's trim code). In the floating state it gave 7.7 degrees at tt, 4.0 degrees at slow and -0.4 degrees at ss 1.62 V 0 C with res and cap low, and 54.5 degrees at tt in the blank state. The crossings' wake_ripple row, lout's peak-to-peak in slots 5 to 14 on 10 ns steps, read 52.17 mV at ss 1.62 V 0 C with res and cap low: lout oscillated (signoff sim, crossings configuration).

Keeping ain driven by the hold buffer was not open: the buffer tracks in slots 5 to 18, and drive while track is high is a fault that the logic tests refuse. A capacitor on lout would slow the LNA in recording, where the upper corner has no room at the crossings (open item upper_corner_crossings).

The sample-and-hold now ties ain to ref while SW_rec and SW_drive are both open: 25 um of 0.69 um high-resistance poly on ain, then two transmission gates in series, one opened by rec and one by drive, with an estimated 2 fF of wire on each of their two nodes. C1 then loads lout at low frequency, and the resistance gives the phase back near crossover. With an ideal resistor in its place at ss 1.62 V 0 C with res and cap low, the margin was 44.9 degrees at 1 kOhm, 49.5 at 3 kOhm, 63.4 at 10 kOhm, 70.6 at 15 kOhm, 74.5 at 20 kOhm, 72.9 at 30 kOhm, 56.6 at 50 kOhm and 31.1 at 100 kOhm, so the switches alone, 0.3 kOhm at fast to 6.4 kOhm at slow at W = 8 um and 12.5 um, would not hold the resistance in that range. The poly is 10.2 kOhm to 14.6 kOhm over the corners (block runs). The kept tie gives 75.1 degrees at ss 1.62 V 0 C with res and cap low, 82.7 at slow, 93.3 at tt, 86.8 at fast, and 87.4 to 100.2 at the other crossings, and the blank state keeps 54.3 degrees at tt (block runs, double injection as above). By this method the blank state is under the specification's 60 degrees, while the stability bench, which signs off lna_phase_margin from the reference input, reads at least 70.3 degrees over every state; slow and fast were not broken at the gates in the blank state, and the pending list holds it as lna_margin_gate_break. Only the first gate's junctions hang on ain while recording, through the poly, and the PMOS is 1.56 times the NMOS so that they cancel: at 70 C the sample-and-hold draws 0.648 pA from the electrode against 0.633 pA before (block run at ff 1.98 V and 1.62 V 70 C).

On the kept design wake_ripple reads 0.296 mV at ss 1.62 V 0 C with res and cap low and 0.095 mV to 0.149 mV at the other eight crossings (signoff sim, crossings configuration). The drift rows, whose restores end with drive falling as rec rises, read 31.88 uV, 32.03 uV and 31.83 uV at fast for the electrode at ref, 100 mV above and 100 mV below, against 31.86 uV, 31.88 uV and 32.51 uV in the last green CI run before (signoff sim, drift bench), and upper_corner at ss 1.62 V 70 C and ff 1.62 V 0 C still reads 6001 Hz and 8818 Hz (signoff sim of the gain bench, crossings configuration). At slow the wake row reads 17.79 uV, wake_electrode 33.48 uV and wake_vpl 0.083 mV, against 17.58 uV, 34.1 uV and 0.159 mV before (signoff sim, wake bench), recovery_during_wake 0.1427 uV at tt against 0.1402 uV (signoff sim, recovery_wake bench), and lna_phase_margin 70.44 degrees at tt and 70.31 at slow against 71.33 and 70.26 (signoff sim, stability bench). Over mismatch, outside CI, wake_ripple reads 0.235 mV to 0.427 mV over 4 samples at ss 1.62 V 0 C with res and cap low (signoff sim, crossings configuration, --samples 4 --seed 1), and at fast over 8 samples the wake row reads 1.2 uV to 165.8 uV, wake_drift 11.7 uV to 165.2 uV and wake_electrode 39.3 uV to 42.2 uV, against at most 178.7 uV, 178.0 uV and 41.5 uV in the run of section "Wake over mismatch at the trimmed codes" (signoff sim, wake bench with --samples 8 --seed 1, on the netlist with the tie's wire loads). The other corners and the sleep and powerup benches were not run over mismatch with the tie. The model's parameters at tt and 37 C were extracted again (make model-params): out's lowest point in the wake's first 150 us, while rst is still high, is now 108.5 mV under its power-down level against 59.3 mV, with C1 now on lout through the reset switch while the OTA comes up (the cause was not traced further); the hold droop moved from -0.111 V/s to +0.046 V/s, 3 uV over the deck's 69 us hold window, the hold offset from 29.9 uV to 18.3 uV, the release step from -2.61 mV to -2.47 mV, and the rest by under 0.3 %.
