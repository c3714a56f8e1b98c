Design review
=============

The plan of the channel was reviewed before any device was drawn, and each fault found is kept below with the failing case, its severity, the fix and the run that covers it. Status says what the first cut shows. Figures marked "sign-off run" come from ``signoff run signoff/fusrec.toml``, figures marked "review run" from ``make review`` (the configuration in benches/review, outside CI), and figures marked "signoff sim" from ``signoff sim signoff/fusrec.toml BENCH --corner C --samples 0``, one bench at one corner without mismatch. The plan review's figures are from the schematic netlists of the first cut. In the review of the first cut, figures after the fix are on the drawn and extracted lna core with the other blocks as schematics, unless they say otherwise.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 24 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Run that covers it
     - Status
   * - R1
     - At ngspice's default gmin of 1e-12 S every junction carries gmin x V, many times the pseudo-resistor's current, so the lower corner and the operating point of inn are wrong.
     - high
     - Every run sets gmin = 1e-15 through the sign-off configuration, and every deck that holds the lna prints the operating point of inn and lout.
     - gmin and gmin_default review benches (gain bench at tt, 37 C, code 7, both gmin values); op prints in every lna deck.
     - Fixed. The default gmin moves the lower corner from 1.211 Hz to 6.923 Hz (review run, recorded in the design notes).
   * - R2
     - At ff and 70 C a reset switch or pseudo-resistor with a reverse-biased junction on inn puts more current into inn than the pseudo-resistor can carry, and lout rails.
     - high
     - The eight-device pseudo-resistor and a PMOS-only reset switch share one n-well tied to lout. Nothing else but the OTA gate and C1 and C2 touch inn. The power-down clamp acts on lout, not on inn.
     - operating review bench at tt, slow and fast; gain and wake rows at fast.
     - Fixed. lout - inn is 0.018 mV at tt, 0.224 mV at slow and -0.005 mV at fast (review run), within 5 mV.
   * - R3
     - The replica's drain leakage at 70 C exceeds the pseudo-resistor's unit current, so the DAC cannot hold vpr, and the reference, LSB and replica ratio did not add up.
     - high
     - A multi-finger replica at the pseudo-resistor's L (1940 um in 194 fingers), a current-steering DAC whose unselected legs go to a dump node, and a leakage compensator on vpr.
     - trim bench (f_low at codes 0, 7 and 15 at every corner); lower_corner_70c row; operating review bench (vpr).
     - Partly open. The plan's 55 pA at code 7 is not met (12.8 pA at tt, 11.6 pA at slow, 14.2 pA at fast, review run; see the design notes) and stands on the pending list. Leakage into vpr is 0.16 to 0.18 LSB at 70 C (block run). vpr sits at 0.560 V at tt, 0.375 V at slow and 0.795 V at fast in recording (review run). The 70 C corner misses its stretch row for another cause, the junction conductance on inn.
   * - R4
     - A long-channel PMOS input pair needs more V_SG at the slow corner than the 0.81 V under ref, and a PMOS-input hold buffer fails the same way.
     - high
     - Input pair of W = 1120 um, L = 0.18 um; NMOS-input hold buffer.
     - headroom review bench at tt, slow, fast and ss 1.62 V 70 C; gain, noise and stability rows at slow.
     - Fixed. Pair V_SG is 0.591 V at slow. Every tail and mirror is at least 4 Ut plus 50 mV (tightest: the OTA's left NMOS cascode, 0.144 V at slow). Pair currents are within 3.2% of 4 uA (review run).
   * - R5
     - A long-channel follower at 7 nA needs so much V_SG that its current source runs out of headroom at slow and the gain falls below 39 dB.
     - high
     - A short-channel follower (W = 400 um, L = 0.2 um) in its own n-well on out, with a drain bootstrap device that holds its V_SD constant.
     - follower review bench at tt, slow, fast and ss 1.62 V 70 C; gain row at slow.
     - Fixed. Follower V_SG is 0.444 V at slow and the source has 0.366 V at rest, 0.217 V with lout 0.15 V up (review run). At slow the source leaves 4 Ut only up to lout + 0.15 V, as the plan's corrected swing says.
   * - R6
     - At ss and 0 C both halves of a transmission gate near vdd/2 are near threshold, so a small SW_rec forms a low pole with C1 and breaks the noise budget and the discharge time.
     - medium
     - SW_rec and SW_dis are 100 um and SW_drive 40 um at L = 0.15 um, sized on their NMOS alone at vdd/2 at slow.
     - switches review bench, resistance over node voltage at slow and fast; noise row at slow.
     - Fixed on the plan's rule: NMOS alone at vdd/2 at slow is 513 ohm (SW_rec, SW_dis) and 1.29 kohm (SW_drive). The gates peak just above ref at slow, 2.54 kohm and 6.33 kohm at 0.907 V. At fast the same gates stay under 54 ohm and 134 ohm (review run).
   * - R7
     - A sequencer acting on edges without precedence releases rst during wake-up, can set discharge while track is high, never wakes after rst_n with pd_req low, and reconnects during a second close stimulus.
     - medium
     - A state machine on levels (off, wake, record, blank, restore) with explicit precedence. drive and discharge are set only while track is low, rst falls only in record at the later of 30 slots after pd_req falls and 22 slots after blank falls, a blank during the restore returns to blank and keeps the sample, and reset starts in off and wakes on the level of pd_req.
     - sequencer bench in Icarus around the real-number model (a stimulus during wake-up, rst_n with pd_req low, two stimuli 150 us apart, orphan blank falls, blank high at wake, continuous checks of drive and discharge against track and of rst against rec), the Icarus reset test, and the project's own row recovery_during_wake on transistors at tt.
     - Fixed. failures = 0 in 99 checks and unknown_outputs = 0 (signoff sim, logic bench). The planted fault restore_ignores_blank gives 7 failures, among them a residual of 479 uV after two stimuli 150 us apart. On transistors a stimulus during the wake leaves 0.04 uV against a copy without it (sign-off run, recovery_wake bench).
   * - R8
     - The NMOS fold sinks are the OTA's largest flicker source and were left out of the noise budget.
     - medium
     - Fold sinks of W = 20 um, L = 20 um (400 um2) each.
     - noise_devices review bench, each device's contribution at tt, slow and fast.
     - Fixed for the row: the noise row gives 6.12 uVrms at fast against 8 uVrms (sign-off run). The fold sinks still give 2.8 to 2.9 uVrms each, above the plan's 2.6 uVrms for both together, and the bias's PMOS diode adds up to 1.28 uVrms that the budget has no line for (review run).
   * - R9
     - With a two-flop synchroniser the input disconnects 20 to 30 us after blank rises, later than the plan assumed.
     - medium
     - blank rises at least 50 us before the stimulus, and the benches start the stimulus 50 us after blank.
     - sequencer bench (rec low when each stimulus starts, each output edge in its slot) and the recovery bench, whose sequencer runs through d_cosim.
     - Fixed. rec falls 20 us to 30 us after blank rises and is low at every stimulus start (signoff sim, logic bench). In the recovery bench at tt rec falls 25 us after blank rises, 25 us before the stimulus (signoff sim, recovery bench).

Second review of the plan
-------------------------

A second reading of the plan found three more cases. Each was run on the first cut at the typical corner before it was entered here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 6 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - 1
     - The hold buffer's offset leaves the electrode off its rested level after the restore. The electrode relaxes with tau 0.2 s, the 1 Hz high-pass passes the relaxation, and the output leaves the 200 uV band long after the 1.0 ms instant at which recovery is judged.
     - high
     - The hold buffer is auto-zeroed by flipping C_H around it, so the restore leaves only the sampling switch's charge on the electrode. The project's own row drift_after_restore holds the worst error from 1.0 ms to 250 ms after one stimulus to the recovery limit.
     - Fixed. Before: 365 uV peak at 195 ms, past 200 uV from 49.5 ms (drift bench at tt). After: the worst error is the 1.0 ms value itself, 12.8 uV at tt, 6.9 uV at slow and 21.2 uV at fast (sign-off run).
   * - 2
     - At 100 Hz every restore adds the same error, so the electrode walks to about 21 times the error of one restore and the residual at 1.0 ms grows with it.
     - high
     - Fixed by the same auto-zero. The project's own row train_recovery starts the electrode at the steady level of a 100 Hz train, computed in the same run from the measured error of one restore, and holds the residual of each of three stimuli to the recovery limit.
     - Fixed. Before: 830 uV to 860 uV at tt (train bench). After: 19.7 uV at tt, 9.4 uV at slow and 100.9 uV at fast, where the sampling switch's charge is largest (sign-off run). An electrode resting away from ref is not run yet and stands on the pending list.
   * - 3
     - In power-down nothing held lout, so leakage could take the follower's output low and the 7 nA source could not bring it back within the wake time.
     - medium
     - lout is clamped to ref by a transmission gate in the lna while pd is high, and the output stage holds out at vdd with its path to vss open, so at wake the follower only has to pull out down by about 0.4 V. The kit's pfet_01v8 model has no n-well-to-substrate diode, so the wake bench cannot include it. Both wells (lout and out) sit on driven nodes in power-down, so a well leakage only loads the clamp and the hold-up device.
     - Fixed. Wake error 13.9 uV at tt, 10.1 uV at slow and 23.4 uV at fast (sign-off run, wake bench), against 200 uV.

Review of the first cut
-----------------------

The first cut's netlists and waveforms were read at the three corners, and each fault below was shown by a run on a copy of its benches before it was entered here. Status gives the figure after the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - R10
     - A sampling ADC connects its 2 pF only while it acquires and gets it back at vdd/2 from each conversion. The 7 nA follower lifts out only with its source, so every sample was low: 2346 uV input-referred at tt, 3852 uV at slow and 829 uV at fast (adc bench on the first cut's output stage).
     - high
     - The benches load out with an ADC model: a kit transmission gate driven through 1 kOhm with 5 ns edges, 2 pF of MIM units and a kit reset gate to vdd/2, at 30 kS/s with 2 us acquisitions. A 2 uA NMOS follower in its own p-well buffers the corner-setting follower and is cut in power-down. The project's own row adc_sampling holds every sample within 20 uV of a copy whose ADC never samples.
     - Fixed. 0.93 uV at tt, 0.48 uV at slow, 2.31 uV at fast (sign-off run, adc bench).
   * - R11
     - cap_mim_m3_1 takes its top plate (capm) first. C1, C2 and C_H had their metal-3 plates on inn and on the sampled node, against their comments, so the plates' capacitance to the substrate loaded the two nodes that must carry none.
     - medium
     - Every MIM instance now has its metal-3 bottom plate on the driven node (ain for C1, lout for C2, the driven plate for C_H, vss for the compensation and load capacitors), and each comment says so.
     - Fixed. The extracted core puts 119 fF from ain to vss and 26 fF from inn to vss (signoff extract of the lna).
   * - R12
     - ngspice bins a multi-finger device on its total W unless wnflag=1, while Magic extracts each finger as its own device, so the schematic and the extracted core could disagree.
     - high
     - wnflag=1 beside gmin=1e-15 in the [spice] options of every configuration (fusrec, lna, review, crossings).
     - Fixed. Every row of the sign-off run gave the same figure to the printed digit with and without wnflag=1 on the first cut. The kit's combined model library that signoff loads is continuous in W, so the flag moves only the per-finger geometry terms: an nfet_01v8 w=8 l=8 nf=2 carried 2.17 times the current of w=4 l=8 without it and 2.00 times with it (one run of ngspice on the combined library at tt).
   * - R13
     - After power-down release vpr stayed at its power-down level, because the trim DAC's reference was cut with ibias: from 500 us to 1 ms after release it was 158.6 mV from its recording level at tt, 430.3 mV at slow and 67.6 mV at fast (wake bench on that netlist), so the lower corner stayed far below 1 Hz for about 0.1 s.
     - high
     - The DAC runs through power-down from a self-biased reference of about 0.4 nA in the bias block that pd does not cut. The wake bench prints vpr, and the project's own rows wake_vpr, wake_after_sleep, wake_vpr_after_sleep and reference_startup hold vpr after wake, after 1 s of sleep, and the reference's start-up.
     - Fixed. vpr is 0.026 mV off at tt, 0.021 mV at slow and 0.031 mV at fast (signoff sim, wake bench). The reference settles in 4.1 ms to 4.5 ms after a 100 us supply ramp (signoff sim, startup bench). Power-down current rises from 0.18 nA to 3.1 nA at fast (signoff sim, pd bench).
   * - R14
     - With the electrode resting 100 mV from ref, the five-transistor hold buffer (42 dB to 43 dB) left about 1 mV on the electrode, and the drift after one stimulus reached 439 uV at slow (+100 mV) and 372 uV at tt (-100 mV) (drift bench on that netlist).
     - high
     - Telescopic-cascode hold buffer with its own cascode bias, 78 dB to 80 dB of loop gain with buf at ref and 100 mV either side. S_zero closes only after S_in and S_fb have switched back, so C_H is no longer shorted on the return to track. The project's own rows drift_offset_plus and drift_offset_minus run the drift bench with the electrode 100 mV above and below ref.
     - Fixed. drift_offset_plus gives 25.3 uV at tt, 16.9 uV at slow and 33.8 uV at fast, drift_offset_minus 25.2 uV, 16.9 uV and 33.7 uV (sign-off run).
   * - R15
     - The stability bench closed rst only with ain on the buffer. With ain on the electrode (the wake, the 20 us before each release) and during the discharge, C1 loads inn through about 10 kOhm, and with the minimum reset switch (92 kOhm at slow, review run) that put a pole in the reset loop below its crossover: 37.2 degrees and 35.7 degrees at slow.
     - medium
     - The stability bench runs the reset loop in all three states at three electrode offsets, and the row takes the minimum. A first fix widened the reset switch with a half-size dummy, and met the margin (66.3 degrees at slow), but the larger junction on inn took the channel's residual to 353 uV at fast with mismatch (sign-off run). The switch is minimum again, and the 3.6 pF compensation capacitor on lout is removed, which the cascoded hold buffer no longer needs.
     - Fixed. The worst state gives 71.3 degrees at tt, 70.8 degrees at slow and 74.0 degrees at fast (signoff sim, stability bench), and the channel's residual is at most 75.5 uV at fast over 8 mismatch samples (signoff sim, channel bench).
   * - R16
     - The gain bench divided out by the source behind the electrode, so the interface's divider took about 0.1 dB from a row defined as out over elec. The worst sample was 0.44 dB above the limit, and the OTA's DC gain of 3560 to 6220 (block run of the first cut) cost 0.27 dB (block run of the first cut).
     - medium
     - The gain bench measures out over elec and prints each stage's share. PMOS cascodes with their gates on vss hold the input pair's drains, so the pair's output conductance no longer loads the fold nodes and the OTA's gain rises to 27500 to 33100. C1 and C2 keep 100 units, and C2 sits in the array's ring on the side that faces the output, where lout reaches it from outside.
     - Fixed. The core alone gives 39.96 dB to 40.00 dB, lout over ain, over 16 mismatch samples at each corner on the extracted layout (sign-off run of signoff/lna.toml, core bench). The channel's worst of 16 samples is 39.79 dB at tt, 39.78 dB at slow and 39.77 dB at fast, out over elec, of which the two followers take about 0.15 dB (sign-off run, gain bench).
   * - R17
     - After release inn floats, and each fF between rst_b and inn puts about 194 uV input-referred into the recovery at 1.98 V.
     - medium
     - rst_b runs only to the right of the reset switch, on the side away from the inn spine, and no control track crosses inn.
     - Fixed. The extracted core has 0.093 fF from rst_b to inn, about 18 uV by the estimate above, 0.012 fF from rst and nothing from pd or pd_b (signoff extract of the lna).
   * - R18
     - The upper corner was 7.06 kHz at tt, 7.06 kHz at slow and 6.76 kHz at fast (gain bench on the first cut), not the 7.5 kHz that the output stage is to set.
     - low
     - The corner-setting follower drives its own 4.1 pF alone, because the buffer keeps the ADC off it. The project's own row upper_corner holds gain.f_high_hz to 6.4 kHz to 8.6 kHz at every corner.
     - Fixed. 7.57 kHz at tt, 7.24 kHz at slow, 7.61 kHz at fast (sign-off run, gain bench).
   * - R19
     - With the 37 C code the lower corner at 70 C was 7.9 Hz to 9.1 Hz (stretch row missed), because the p+ diffusions on inn sat in the n-well on lout and their junction conductance was in parallel with the pseudo-resistor.
     - low (stretch)
     - The pseudo-resistor's device on inn and the reset switch sit in an n-well on ref, which is at inn's DC level and an AC ground. Their junction conductance leaves the feedback path, and their junction capacitance no longer adds to C2.
     - Fixed. 2.14 Hz at tt, 2.33 Hz at slow, 1.94 Hz at fast at 70 C, and 1.06 Hz to 1.17 Hz at 0 C (signoff sim, trim bench on the merged design).
   * - 9
     - At the slow corner the power-down operating point of the wake bench converged only through ngspice's transient fallback, and it still did so at slow once the repairs of this review were merged: vpr floated in power-down with the DAC unbiased, and the OTA's tail, the pair's drains and the fold nodes floated with the bias cut. The fallback then left the DAC reference unsettled, and vpr read 183 mV off at slow.
     - medium
     - The DAC runs through power-down (R13), and a small PMOS holds the OTA's tail at vdd while pd is high.
     - Fixed. No wake, pd or startup run at tt, slow or fast starts the transient fallback (their run logs, signoff sim).

Review of the last stage
------------------------

The sequencer, the model and the production trim were read against the parts they drive, and each case below was shown by a run before it was entered here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - R20
     - The trim bench chose the code from .ac sweeps of all 16 codes, which a tester cannot make on the macro's pins, and no production trim script existed.
     - medium
     - scripts/trim.py fits the decay of out after a 50 uV pulse on elec at each code, bisects the codes and measures all 16 when the order breaks. The trim bench runs it as a command on transistor simulations, and tests/test_trim.py holds its tests.
     - Fixed. Codes 8, 11 and 5 give 1.028 Hz, 0.974 Hz and 1.010 Hz at tt, slow and fast, within 0.5 % of .ac at the chosen code, with four codes and 3.2 s of tester time (signoff sim, trim bench).
   * - R21
     - The bisection that keeps the tester time at four codes is only right if the lower corner rises with the code at every temperature, which no row held.
     - medium
     - The project's own row trim_monotonic steps every code by .ac at 0 C, 37 C and 70 C with the run at 37 C and counts the steps whose corner does not rise.
     - Fixed. No reversal at tt (signoff sim, trim_sweep bench).
   * - R22
     - Through d_cosim the sequencer counted every clock edge twice, because the input bridge's band between two thresholds passed each rising edge as 0, X, 1, so the wake and the restore were half their slots.
     - high
     - The bridge has one threshold at vdd/2.
     - Fixed. The slots land as the blanking table gives them (signoff sim, recovery bench at tt).
   * - R23
     - The real-number model and the transistors move together under a circuit slip that shifts the DAC, so model_lower_corner cannot see it.
     - medium
     - The project's own row model_trimmed_corner holds the model's trimmed corner to the specification's 0.5 Hz to 2 Hz, and the planted fault replica_width_mistyped (the replica typed ten times wider) is aimed at it.
     - Fixed. The fault leaves the model's best code at 0.342 Hz, 0.263 Hz and 0.445 Hz at tt, slow and fast (signoff sim of the model bench on a patched copy), and the faults check reruns it in CI.

Review of the signed-off channel
--------------------------------

The signed-off channel was read as netlists and waveforms with the uses of a slice or culture experiment in mind: field potentials of a few millivolts, channels that sleep and wake in an array, and 16 channels behind one multiplexer and ADC. Each case was shown by a run on a copy of its bench before the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - R24
     - The recovery bench woke the channel 2.2 ms before the stimulus and took its baseline just before blank, so the baseline carried the wake's reset-release step, which the restore repeats, and the recovery row read 0.64 uV, 0.24 uV and 8.5 uV. A channel that has recorded for longer than the lower corner's 160 ms time constant carries no such step.
     - high
     - The baseline is the same sample's out at its recording operating point, which the transient's own operating point gives with pd and rst held low for its first microsecond, because d_cosim cannot run a second analysis. The row judges the worst distance from 1.0 ms after the second phase to 3 ms after the stimulus, with the second test spike taken out by the first one's response, and the bench prints the restore's release step beside it.
     - Fixed and measured. 24.7 uV at tt, 16.8 uV at slow and 35.6 uV at fast, the release step of -24.0 uV, -16.5 uV and -35.3 uV input-referred (signoff sim, recovery bench), and 12.4 uV to 111.7 uV over 8 mismatch samples at fast, where the worst sample is already as far off before blank, because each reset clears the offset between lout and inn that the OTA's offset drives (signoff sim, recovery bench with 8 samples).
   * - R25
     - The pseudo-resistor's gates sat on vpr, fixed against ref, so it conducted exponentially at positive swings of lout and saturated at negative ones, and lout's mean walked down under a field potential: -52 mV, -65 mV and -51 mV at tt, slow and fast for a 1.5 mV sine at 40 Hz at elec.
     - high
     - Two mirror-image halves in series, the one on inn biased from a replica on ref and the one on lout from a replica on lout, with vpl bootstrapped to lout and a junction on vpl that follows the leakage of the lout half's drain. The project's rows lfp_thd and lfp_shift judge a 5 mVpp sine at 40 Hz on the lfp bench.
     - Fixed without mismatch. THD 0.164 %, 0.383 % and 0.106 % and a mean shift of +11.0 uV, -2.3 uV and +2.6 uV input-referred at tt, slow and fast (signoff sim, lfp bench). With mismatch the shift is estimated at a few hundred microvolts, and at fast it rests on the cancellation of two junction leakages; the design notes give both. Over 8 mismatch samples the shift reaches 760 uV at tt and 424 uV at fast (review run, lfp bench with 8 samples), so the case stays open on the pending list as lfp_shift_mismatch. The sign-off run gives THD of at most 0.17 % and a shift of at most 11 uV at the three corners.
   * - R26
     - The corner-setting follower ran at 7.3 nA in weak inversion into 4.1 pF and slewed at 1.8 V/ms, near the 1.57 V/ms slope of a 5 mVpp sine at 1 kHz, because a weak-inversion follower that sets a pole alone slews at n U_T times 2 pi f_c. A 1 kHz sine of 5 mV amplitude left 24.6 % THD at slow, and the follower's source ran out of headroom with lout 0.15 V over ref.
     - high
     - A push-pull source-follower pair sets the corner on mid with 4.3 pF, its gates one V_SG above and one V_GS below lout from two level-shifting followers whose drains run through diodes that copy the pair's terminals. The device that the signal turns on delivers far more than the 4 nA rest current. The project's row linearity_1khz and the thd bench hold the THD of a 5 mVpp sine at 1 kHz.
     - Fixed for the output stage. The stage's steepest slope for a 0.5 V step is 1.24 V/us to 1.75 V/us (block run), and out's THD equals lout's within 0.04 % at tt and slow (signoff sim, thd bench). The row reads 1.12 %, 1.27 % and 0.55 % at tt, slow and fast, set by the pseudo-resistor on lout, and stays pending until its repair.
   * - R27
     - In power-down the sequencer holds track and rec high while the hold buffer is unbiased, so buf and top sank to 0.21 V at fast, and at wake C_H pushed the electrode up by 1.34 mV. The electrode then relaxed with its 0.2 s time constant, and out's error reached 237 uV input-referred 102 ms after release at fast, while the wake rows read only 500 us to 1 ms after release.
     - high
     - A transmission gate of L = 0.5 um holds buf at ref while pd is high, and S_zero ties top to it. The project's own rows wake_drift and wake_drift_after_sleep judge the worst error from 1 ms to 250 ms after release, from the power-down operating point and after 1 s of power-down.
     - Fixed. wake_drift is 27.6 uV at tt, 18.5 uV at slow and 41.7 uV at fast, and wake_drift_after_sleep 27.6 uV, 18.5 uV and 41.7 uV (signoff sim, wake and sleep benches). Power-down current is 3.09 nA at fast (signoff sim, pd bench).
   * - R28
     - The adc bench modelled a dedicated ADC, with 2 us acquisitions and the capacitor returned at vdd/2, while behind the 16-channel multiplexer each channel gets about 1 us and the capacitor arrives from vss up to the top of another channel's swing.
     - medium
     - benches/adc.spice can return the capacitor at vss, vdd/2 and vdd - 0.4 V in turn, and the adc_mux bench runs 1 us acquisitions at 30 kS/s against a copy whose ADC never samples, integrated by gear. The buffer's sink went from 2 uA to 4 uA.
     - Fixed. The worst sample is 4.66 uV at tt, 2.32 uV at slow and 3.88 uV at fast, from the highest arrival level (signoff sim, adc_mux bench), and the project's row adc_mux holds it to 20 uV.
   * - 6
     - The drift bench scaled its figures to a 10 mV offset by dividing by the restore's interface error, and a run with an error of exactly zero stopped with "argument out of range for divide".
     - low
     - The scaling is printed only when the error is not zero, and the bench says so otherwise. A zero error is a result.
     - Fixed. The drift rows are unchanged at tt (signoff sim, drift bench).
   * - 7
     - The plan asked for a DAC current of at least 55 pA at code 7 and said that no block was self-biased, while the DAC gives 13.7 pA to 17.3 pA and runs on an always-on self-biased reference with a start-up.
     - low
     - The plan (fusrec architecture, sections Blocks and Budgets) now states the always-on reference with its start-up, and accepts a DAC current under 55 pA where the leakage into vpr stays under 1 LSB at 70 C.
     - Closed. Both items are off the pending list. The lower corner's rows at 0 C and 70 C and reference_startup cover what the plan's figures were for.
   * - 8
     - The datasheet gave no supply rejection and no input range, and quoted the recovery against a baseline that carried the wake's release step.
     - low
     - The psrr bench runs out over vdd and out over elec by .ac at every corner, and the datasheet tabulates both at 100 Hz, 1 kHz, 10 kHz and 100 kHz. ``make input-range`` runs the 40 Hz and 1 kHz sines at several amplitudes, and the datasheet gives the amplitude at 1 % THD. The recovery figures are the new row's.
     - Fixed. Figures in the datasheet, from the sign-off run and the input-range run.

Review of the range stage
-------------------------

The channel signed off after the range stage was read as netlists and waveforms, for field potentials over mismatch, its recovery figures, its bias and its electrode after wake, the reference's start-up and the trim codes that its benches run at. Each case below was shown by a run on a copy of its bench before it was entered here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - R29
     - lfp_shift was met only on nominal devices. Over 8 mismatch samples at tt a 5 mVpp sine at 40 Hz moved out's mean by 42.2 uV to 831.8 uV input-referred, and lout's mean was still moving at the end of the 2 s run in the worst samples. The sine swings lout by 0.25 V, so each half of the pseudo-resistor is a current limit, and the threshold mismatch of the W = 1 um, L = 1 um halves, with inn's distance from ref and the dac's two branches, sets where lout's mean settles.
     - high
     - The halves and the dac's replicas are L = 4 um, and the replicas 2800 um wide for code 7 at tt. Two other structures were run and dropped (design notes, "Pseudo-resistor under field potentials over mismatch"). ``make lfp-mismatch`` runs the lfp bench with 8 samples at tt, slow and fast for 6 s, and CI's lfp_shift stays on nominal devices.
     - Open. Over 8 mismatch samples with 6 s runs the shift is 14.1 uV to 215.7 uV at tt, 37.3 uV to 240.7 uV at slow and 87.1 uV to 383.5 uV at fast (signoff sim, lfp bench with 8 samples at each corner, tstop = 6 s), against 42.2 uV to 831.8 uV at tt before (same bench, 2 s). These mismatch runs were at code 7 at every corner with the 44 um vpr compensator and were not run again at the trimmed codes. Without mismatch at the trimmed codes lfp_shift reads 28.9 uV at tt and -7.8 uV at slow with the 44 um compensator and +0.4 uV at fast with the 58 um one (signoff sim, lfp bench, 2 s). lfp_shift_mismatch stays on the pending list.
   * - R30
     - channel_residual, train_recovery and recovery_during_wake read one instant, 1.0 ms after a stimulus, while the recovery row reads a window. A residual that grows after 1.0 ms, such as a relaxation, a second release step or a kick from the next slot, passed them.
     - medium
     - Each row judges the worst error over a window. channel_residual runs from 1.0 ms after the stimulus to the end of the run, now 3 ms after it, against the level before blank, with the second test spike taken out by the first one's response. train_recovery runs from 1.0 ms after each stimulus to the next blank or the run's end, against the level before its own blank, in benches/figures.py from the waveform. recovery_during_wake runs from 1.0 ms after the stimulus to the end of the run, now 3 ms after it, against the quiet copy. The channel and wake-recovery benches run on a 2 us max step.
     - Fixed. channel_residual reads 23.9 uV, 16.4 uV and 33.2 uV at tt, slow and fast, train_recovery 28.7 uV, 19.9 uV and 73.2 uV, and recovery_during_wake 0.14 uV, 0.13 uV and 0.19 uV (signoff sim, channel, train and recovery_wake benches). The design notes give the figures before and the CPU time.
   * - R31
     - Nothing measured vpl, the gate of the pseudo-resistor's half on lout, after power-down. wake_vpr and wake_vpr_after_sleep read vpr only, and vpl follows lout through a replica's gate capacitance alone.
     - medium
     - The wake and sleep benches write vpl - lout from 500 us to 1 ms after release, and the rows wake_vpl and wake_vpl_after_sleep hold it within 6 mV of its recording value at every corner.
     - Fixed. wake_vpl reads 0.365 mV, 0.356 mV and 0.366 mV and wake_vpl_after_sleep 0.359 mV, 0.123 mV and 0.148 mV at tt, slow and fast (signoff sim, wake and sleep benches).
   * - R32
     - At power-down release, with track and rec high, the electrode stayed on C1 and C_H while the OTA and the hold buffer came up. inn and lout swung by up to 170 mV and buf by 20 mV, and the electrode's interface moved by up to 571 uV at tt and 1558 uV at fast and came back.
     - low
     - The sequencer opens SW_rec and stops tracking one slot before pd falls, lets the hold buffer track again 40 us after pd falls, samples at 180 us, drives ain to the sample at 190 us and reconnects at 200 us, and rst falls at 300 us as before. Power-down keeps track and rec high, so C_H keeps its charge. The wake and sleep benches drive the same timing and print the interface's largest excursion, judged by the project's rows wake_electrode and wake_electrode_after_sleep (at most 200 uV).
     - Fixed. 38.6 uV at tt, 34.6 uV at slow and 40.6 uV at fast, and 38.7 uV, 34.7 uV and 40.6 uV after 1 s of power-down (signoff sim, wake and sleep benches). The wake rows hold: wake 34.9 uV and wake_drift 34.9 uV at fast. ``make logic`` passes with 133 checks, ``make flow`` routes with no violation and 0.091 ns of hold slack, and the recovery bench gives 22.8 uV at tt (signoff sim).
   * - R33
     - upper_corner is missed at four crossings outside CI: 6.00 kHz at ss 1.62 V 70 C, 6.29 kHz at ff 1.98 V 70 C with res and cap high, 8.83 kHz at ff 1.62 V 0 C and 8.80 kHz at ss 1.62 V 0 C with res and cap low, because the push-pull pair's gm follows kT/q at a current fixed by ibias.
     - low
     - Three attempts at a bias for the pair that rises with temperature, from the always-on reference: its PMOS copies alone, its NMOS sinks subtracted from the ibias share, and a mix of both. The design notes give each with its figures.
     - Open. The reference's current does not rise with temperature (3.22 kHz to 7.07 kHz with its copies alone, 4.97 kHz to 7.14 kHz with its sinks subtracted, and a collapsed leg with the mix, signoff sim of the gain bench at the crossings), so the output stage keeps its ibias share and upper_corner_crossings stays on the pending list with 6.00 kHz to 8.83 kHz.
   * - R34
     - The always-on reference started only on a fast supply ramp. Over a 10 ms ramp at fast the kick capacitor's charge leaked away before vdd was up, and iref was still 140.5 mV low 10 ms after the ramp and had not settled 20 ms after it, against reference_startup's 10 ms.
     - medium
     - A copy of the reference's own current charges a MIM-held level, and until that level reaches vdd a PMOS on it feeds a diode whose two mirrors pull both gates of the loop low. Once the reference runs, only leakage flows. reference_startup judges ramps of 100 us, 1 ms, 10 ms and 100 ms at every corner, each run lasting 20 ms after its ramp.
     - Fixed. At most 6.75 ms (tt, 10 ms ramp) over the 12 runs, 3.96 ms to 6.75 ms for the three shorter ramps and 0 ms after a 100 ms ramp (signoff sim, startup bench). Power-down current is 3.05 nA at fast (signoff sim, pd bench). One run costs 11.8 s to 20.9 s of CPU at tt.
   * - R35
     - Every channel bench ran trim code 7 at every corner, while the production trim picks code 7 at tt, 10 at slow and 5 at fast. At fast the lower code raises the pseudo-resistor's resistance and with it lout - inn, which each reset clears, so the rows understated the trimmed channel's residual.
     - medium
     - benches/trim_code.spice picks the code from the corner's supply, and every bench that holds the channel at a fixed code includes it and prints trim_code. The trim, trim_sweep and model benches still step the codes themselves, and the operating review bench holds code 7 for its dac rows.
     - Fixed. On the L = 4 um pseudo-resistor of R29 the trim picks codes 7, 9 and 5 at tt, slow and fast (signoff sim, trim bench), and the benches print those codes. On the earlier L = 1 um halves at codes 7, 10 and 5 the worst of 8 mismatch samples of channel_residual at fast rose from 112.4 uV at code 7 (sign-off run) to 134.8 uV at code 5 (signoff sim, channel bench with 8 samples at fast), and lfp_shift at fast from 1.96 uV to 56.6 uV (signoff sim, lfp bench at fast). On the L = 4 um halves with the 44 um vpr compensator, lfp_shift read -119.6 uV at fast at code 5, so the compensator is now 58 um, sized at code 5, which reads +0.4 uV there and about 55 uV a code away (signoff sim, lfp bench at fast at codes 4 to 7). The design notes list the figures that moved.
   * - R36
     - Released 20 ms after power-up, out missed the wake row (2076 uV at fast); vpr, vpl settled on pA.
     - high
     - Followers settle replica gates; electrode balance; row wake_after_powerup.
     - Fixed: 23.8 to 36.0 uV (signoff sim, powerup bench); vpl at 70 C open.
   * - R37
     - ain floating in the wake's reset: LNA loop -0.4 degrees at ss 1.62 V 0 C, low passives; lout oscillated.
     - medium
     - Tie ain to ref through about 20 kOhm while rec and drive are low.
     - Fixed: wake_ripple 52.17 to 0.296 mV (signoff sim, crossings).
   * - R38
     - Documents omitted the ain tie's res_high_po_0p69 and said vpr and vpl are set at every wake.
     - low
     - Device list names it; block tables say so after settling.
     - Fixed in the documents; nothing run.
