Design review
=============

The plan of the channel was reviewed before any device was drawn, and each fault found is kept below with the failing case, its severity, the fix and the run that covers it. Status says what the first cut shows. Figures marked "sign-off run" come from ``signoff run signoff/fusrec.toml``, and figures marked "review run" from ``make review`` (the configuration in benches/review, outside CI). All figures are from the schematic netlists.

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
     - A state machine on levels with explicit precedence.
     - sequencer bench and the Icarus reset test, when the sequencer lands.
     - Not built yet. Covered when the sequencer lands, and on the pending list.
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
     - channel bench timeline now; sequencer bench and recovery bench when the sequencer lands.
     - Bench timeline fixed. The sequencer's check is not built yet and is on the pending list.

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
