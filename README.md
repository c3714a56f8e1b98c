# fusrec

fusrec is one recording channel for a multielectrode-array chip that stimulates and records cultured neurons and brain slices. It is a hard macro in SKY130, built from nfet_01v8, pfet_01v8 and cap_mim_m3_1, with one res_high_po_0p69 poly resistor in the sample-and-hold's ain tie, and it is meant to be placed 16 times in an array. The channel amplifies its electrode by 40 dB between a trimmed 1 Hz lower corner and a 7.5 kHz upper corner, and it records spikes again 1.0 ms after a stimulus on the same electrode ends. A sine at the electrode stays under 1 % THD up to 3.7 mV amplitude at 1 kHz and 4.0 mV at 40 Hz at the slow corner, and up to about 4.7 mV and 5.0 mV at tt and fast (`make input-range`, interpolated between the amplitudes run), so evoked field potentials of a few millivolts pass with the spikes.

Recovery comes from fast stimulation reset. Before the stimulus the sample-and-hold stores the electrode's resting level on C_H. During the stimulus the amplifier input is taken off the electrode and driven by the hold buffer, with the amplifier held in reset. After the stimulus the same buffer drives the electrode back to the held level through a low-impedance switch, and the input switch reconnects with both of its sides at that level, so no step reaches C1. The reset is released last. The hold buffer is auto-zeroed: C_H is flipped around it for the hold, so its offset is not left on the electrode, and the electrode's slow relaxation after the restore stays inside the recovery limit long after the 1.0 ms instant. Its telescopic cascode restores an electrode that rests 100 mV from the bath close to its held level, and the drift rows bound what that leaves at out.

## Block diagram

```
                   rec                            lna
 elec --+-------[SW_rec]-------+-- ain --|C1|--+-- inn --[OTA -]
        |                      |               |         [OTA +]-- ref
        |                 [SW_drive]           +--C2--+
        |                      |               +--PR--+-- lout --+-- output_stage -- out (ADC: switch and 2 pF)
        +-------[SW_dis]-------+-- buf         +-rst--+              (push-pull followers, NMOS buffer)
        |                           |
        +-----> sample_hold --------+          PR gates <-- vpr, vpl <-- trim_dac <-- trim[3:0] (on in power-down)
                                               bias: ibias (1 uA) --> vbp vbpc vbn vbnc, cut by pd; iref always on
```

The sample-and-hold is auto-zeroed. While tracking, S_zero and S_in are closed; in hold, S_fb is closed.

```
 elec --[S_in]--+-- bottom --|C_H|-- top --+------------[S_zero]--+
                |                          |                      |
 buf ---[S_fb]--+                          +--(-) hold buffer ----+-- buf
                                      ref ----(+)
```

| Block | File | Contents |
|---|---|---|
| lna | circuits/lna.spice, circuits/ota.spice | PMOS-input folded-cascode OTA whose input pair's drains are held by PMOS cascodes, C1 of 100 MIM units, C2 of one unit, a pseudo-resistor of two mirror-image W = 1 um, L = 4 um PMOS halves in series, a minimum PMOS reset switch, and a power-down clamp of lout to ref; the OTA's tail is held at vdd in power-down. The pseudo-resistor's half on inn has its gate on vpr and sits in an n-well on ref with the reset switch, and its half on lout has its gate on vpl and its n-well on lout. Drawn: layout/lna.tcl |
| trim_dac | circuits/trim_dac.spice (written by scripts/trim_dac_netlist.py) | 4-bit current-steering DAC, whose mirror gate a follower drives, into two diode-connected PMOS replicas of 280 fingers of 10 um at the halves' L = 4 um, one with its source on ref whose gate is vpr, with a leakage compensator, and one with its source on lout whose gate is vpl; it runs through power-down, so at a wake from power-down vpr and vpl are at their recording levels once they have settled after power-up. After a supply ramp, while pd is high and for about 0.2 s from the reference's start, each replica's gate is driven by a follower from its own drain, with a boost on the drain for the first 4 ms, and the diodes close when that window ends or pd falls. vpr settles within about 14 ms of the ramp (within 6 mV 9.1 ms to 13.9 ms after it, signoff sim of the powerup bench at every corner and 70 C crossing) only if pd stays high that long; a release before that leaves vpr short of its level until the replica, now a diode on the dac's current, settles. vpl at 70 C is the open item powerup_vpl_hot |
| sample_hold | circuits/sample_hold.spice | auto-zeroed flip-around sample-and-hold: 2 pF C_H, telescopic-cascode NMOS-input hold buffer referred to ref with its own cascode bias, sampling switch S_zero with half-size dummies, S_in and S_fb behind a non-overlap delay, S_zero closing again only after they have switched back, a 1.2 pF compensation capacitor switched on while drive is low, a power-down clamp of buf to ref, SW_rec, SW_drive, SW_dis and their inverters, a tie of ain to ref through about 12 kOhm of poly and two switches in series, closed while SW_rec and SW_drive are both open, so that the LNA's reset loop keeps C1 as its load in the wake, and p+ diffusions on elec that return what the switches' n+ diffusions leak from the electrode |
| output_stage | circuits/output_stage.spice | push-pull source-follower pair at about 4 nA at rest, driven by a PMOS and an NMOS level-shifting follower, whose gm and a 4.3 pF MIM load set the 7.5 kHz upper corner and which slews far above its rest current, buffered by a 4 uA NMOS follower in its own p-well that drives the ADC; in power-down every path of the stage is open, the pair's output is held at vdd and out at vss |
| bias | circuits/bias.spice | cascode bias legs from ibias, cut by pd, and a self-biased reference of about 0.4 nA for the trim DAC that stays on in power-down, with a start-up that a copy of the reference's own current turns off |
| fusrec | circuits/fusrec.spice | top level, connections only |
| sequencer | logic/sequencer.sv | SystemVerilog state machine at 100 kHz that runs the wake, the blanking and the reset from blank and pd_req, and keeps the electrode off the amplifier and the hold buffer until both are biased at wake; taken through the stock OpenROAD flow on sky130hd by flow/run.sh |
| model | model/fusrec.sv | timed real-number SystemVerilog model of the channel, whose parameters model/extract.py measures from block benches at each corner |

The datasheet (doc/datasheet.md) gives the pins, the sequencer's timing and the electrical characteristics with their curves.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| elec | analog | electrode |
| ref | analog input | bath reference, vdd/2 |
| out | analog output | drives the 2 pF ADC sampling capacitor |
| ibias | analog input | 1 uA sunk from outside, none in power-down |
| trim0 to trim3 | digital input | lower-corner code, static |
| pd | digital input | high: power-down |
| track | digital input | high: S/H tracks elec |
| rec | digital input | high: SW_rec connects elec to ain |
| drive | digital input | high: SW_drive connects the buffer to ain |
| discharge | digital input | high: SW_dis connects the buffer to elec |
| rst | digital input | high: LNA reset closed |

## Results

Every row of the specification, and the project's own rows, is listed below with its limit and the worst figure at each corner (tt: tt 1.8 V 27 C, slow: ss 1.62 V 0 C, fast: ff 1.98 V 70 C; the trim rows run at 37 C, 0 C and 70 C on each process and supply). A dash means the row is not judged at that corner. The lna core is simulated from its drawn and extracted layout in every bench, and the other blocks from their schematic netlists with junction areas and estimated wire loads; signoff labels such a figure "on the schematic" because not every block in the bench is drawn, and the table says which. The gain row takes the worst of 16 mismatch samples at each corner, and recovery, recovery_spike and channel_residual the worst of 8. lna_phase_margin and buffer_phase_margin are injected at each amplifier's reference input (stability bench), worst of their reset and load states, which reads higher than a break at the inverting input in the LNA's reset state: broken at its input devices' gates, the LNA's blank state gives 54.3 degrees at tt, under the 60 degrees (block run, design notes, "LNA loop in the wake"; open item lna_margin_gate_break); the hold buffer was not broken at its gates. The sequencer's rows come from its RTL in Icarus and from its routed netlist, model_lower_corner compares the real-number model with the transistors, and model_trimmed_corner is the model's own figure.

The project's own rows are: drift_after_restore, drift_offset_plus and drift_offset_minus (out from 1.0 ms to 250 ms after one stimulus while the electrode relaxes, with the electrode at ref and 100 mV either side; the drift bench drives the controls with edges of 5 ns through 1 kOhm, and the faster edges of the sequencer's standard cells leave a larger pedestal on the electrode: with 1 ns edges the three rows read 49.1 uV to 54.5 uV at fast and the electrode is left 0.17 mV to 0.19 mV off, against 31.8 uV to 32.0 uV and 0.08 mV to 0.09 mV with 5 ns edges, signoff sim of the drift bench at fast with only the edge time changed), channel_residual (the channel bench's residual over mismatch, with blanking from sources), train_recovery (a 100 Hz train), lfp_thd and lfp_shift (the THD of a 5 mVpp sine at 40 Hz, an evoked field potential's size, and the shift of out's mean that it causes), linearity_1khz (the THD of a 5 mVpp sine at 1 kHz), adc_sampling (every ADC sample against a copy that never samples), adc_mux (the same behind the 16-channel multiplexer, 1 us acquisitions with the capacitor arriving at vss, vdd/2 and vdd - 0.4 V), upper_corner, wake_drift and wake_drift_after_sleep (out from 1 ms to 250 ms after release, from the power-down operating point and after 1 s of power-down), wake_vpr, wake_vpl, wake_after_sleep, wake_vpr_after_sleep and wake_vpl_after_sleep (the lower corner's bias after wake and after 1 s of power-down, vpl read as vpl - lout because it follows lout), wake_electrode and wake_electrode_after_sleep (the electrode's interface within 1 ms of release), reference_startup (the trim DAC's always-on reference after supply ramps of 100 us to 100 ms), wake_after_powerup (out from 500 us to 2 s after a release 20 ms after a supply ramp from 0 V, with no initial condition), recovery_spike and recovery_during_wake (the test spike after the stimulus with the sequencer, and a stimulus during the wake against a copy of the channel without it), trim_monotonic (the order of the codes that the production trim's bisection relies on) and model_trimmed_corner (the model's own trimmed corner, which a slip in the DAC moves with the transistors). Because the DAC, vpr and vpl stay biased in power-down, the lower corner needs no settling time after a wake from power-down once they have settled after power-up. After a supply ramp, held in power-down, vpr comes within 6 mV of its level 9 ms to 14 ms after the ramp at every corner and 70 C crossing, and vpl does so at tt and slow, but at 70 C vpl is overdriven by up to 0.14 V when pd falls 20 ms after the ramp and takes 0.9 s to more than 2 s to come within 6 mV (powerup bench, design notes, "Wake soon after power-up"); the wake row after power-up holds there, and also for a release 1 ms after a 1 us or a 10 ms ramp at fast (33.5 uV and 63.8 uV, signoff sim).

Every bench that holds the channel runs it at the code that the production trim picks at its corner: code 7 at tt, code 10 at slow and code 5 at fast (trim bench with the dac's mirror helper, signoff sim at each corner). benches/trim_code.spice makes that choice from the corner's supply, because a deck is given vdd and the temperature but not the corner's name, and each bench prints it as trim_code in its log. The trim, trim_sweep and model benches step the codes themselves. When the trim is run again on a changed pseudo-resistor, the three codes in that file are the ones to change.

The recovery row's figure is the worst distance of out from the same mismatch sample's level at its recording operating point, from 1.0 ms after the second phase ends to the end of the run about 3 ms after it, input-referred by the test spike's gain in the same run. The second test spike is taken out of that window by subtracting the first spike's response. The locked row's wording still names the 1.0 ms instant, and the window includes it. channel_residual, train_recovery and recovery_during_wake read windows in the same way. channel_residual takes the worst distance from the level just before blank from 1.0 ms after the stimulus to the end of the run 3 ms after it, with the second test spike taken out as in the recovery bench. train_recovery takes each stimulus's worst distance from the level before its own blank, from 1.0 ms after it to the next blank or the end of the run. recovery_during_wake takes the worst distance from the quiet copy from 1.0 ms after the stimulus to the end of the run 3 ms after it. The recovery bench also prints the restore's release step (lout's jump when rst falls, and input-referred), which is now most of the residual.

The figures come from `signoff run signoff/fusrec.toml`, the run that `make test` makes in CI, whose table is build/signoff/fusrec/spec/table.md. The table below was generated by `make results` (scripts/results_table.py) from that run's values.csv on the commit that last changed it.

<!-- generated by scripts/results_table.py -->
| Row | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| gain | 39 to 41 dB | 39.44 | 39.48 | 39.37 | lna extracted, rest schematic | met |
| noise | <= 8 uVrms | 5.964 | 5.856 | 6.166 | lna extracted, rest schematic | met |
| lower_corner | 0.5 to 2 Hz | 0.9959 | 0.9976 | 0.9487 | lna extracted, rest schematic | met |
| recovery | <= 200 uV | 24.9 | 16.9 | 73.55 | lna extracted, rest schematic | met |
| wake | <= 200 uV | 26.1 | 17.84 | 34.05 | lna extracted, rest schematic | met |
| active_power | <= 60 uW | 40.64 | - | - | lna extracted, rest schematic | met |
| pd_current | <= 100 nA | - | - | 4.105 | lna extracted, rest schematic | met |
| lower_corner_0c | 0.3 to 3 Hz | 1.852 | 1.689 | 2.048 | lna extracted, rest schematic | met (stretch) |
| lower_corner_70c | 0.3 to 3 Hz | 0.8909 | 0.8599 | 0.9212 | lna extracted, rest schematic | met (stretch) |
| spike_after_stimulus_typical | -1 to 1 dB | 0.007614 | - | - | lna extracted, rest schematic | met |
| spike_after_stimulus | -1 to 1 dB | 0.007614 | 0.001098 | 0.008089 | lna extracted, rest schematic | met |
| lna_phase_margin | >= 60 deg | 70.38 | 70.3 | 73.3 | lna extracted, rest schematic | met |
| buffer_phase_margin | >= 60 deg | 84.02 | 83.63 | 83.71 | lna extracted, rest schematic | met |
| model_lower_corner | <= 20 % | 3.567 | 2.851 | 4.332 | model against lna extracted, rest schematic | met |
| sequencer_bench | <= 0 | 0 | - | - | RTL in Icarus | met |
| sequencer_reset | <= 0 | 0 | - | - | RTL in Icarus | met |
| flow_routed | <= 0 | 0 | - | - | routed sequencer | met |
| flow_setup_slack | >= 0 ns | 7997 | - | - | routed sequencer | met |
| flow_hold_slack | >= 0 ns | 0.09136 | - | - | routed sequencer | met |
| trim_monotonic | <= 0 | 0 | 0 | 0 | lna extracted, rest schematic | met |
| supply_rejection_1khz | >= 40 dB | 65.57 | 60.22 | 66.51 | lna extracted, rest schematic | met (stretch) |
| drift_after_restore | <= 200 uV | 24.53 | 16.92 | 31.88 | lna extracted, rest schematic | met |
| channel_residual | <= 200 uV | 25.47 | 17.78 | 96.06 | lna extracted, rest schematic | met |
| train_recovery | <= 200 uV | 29.8 | 20.95 | 74.44 | lna extracted, rest schematic | met |
| adc_sampling | <= 20 uV | 2.789 | 2.067 | 2.064 | lna extracted, rest schematic | met |
| upper_corner | 6400 to 8600 Hz | 7554 | 7069 | 7815 | lna extracted, rest schematic | met |
| drift_offset_plus | <= 200 uV | 24.52 | 16.93 | 32.03 | lna extracted, rest schematic | met |
| drift_offset_minus | <= 200 uV | 24.55 | 16.89 | 31.83 | lna extracted, rest schematic | met |
| wake_drift | <= 200 uV | 25.85 | 17.58 | 33.95 | lna extracted, rest schematic | met |
| wake_vpr | <= 6 mV | 0.00672 | 0.002683 | 0.004409 | lna extracted, rest schematic | met |
| wake_electrode | <= 200 uV | 37.36 | 33.49 | 39.33 | lna extracted, rest schematic | met |
| wake_vpl | <= 6 mV | 0.08611 | 0.08358 | 0.06944 | lna extracted, rest schematic | met |
| reference_startup | <= 10 ms | 6.908 | 6.975 | 5.05 | lna extracted, rest schematic | met |
| wake_after_powerup | <= 200 uV | 33.86 | 24.57 | 33.6 | lna extracted, rest schematic | met |
| wake_after_sleep | <= 200 uV | 26.09 | 17.44 | 34.25 | lna extracted, rest schematic | met |
| wake_vpr_after_sleep | <= 6 mV | 0.0001797 | 0.0006003 | 0.001054 | lna extracted, rest schematic | met |
| wake_electrode_after_sleep | <= 200 uV | 37.36 | 33.56 | 39.65 | lna extracted, rest schematic | met |
| wake_vpl_after_sleep | <= 6 mV | 0.07401 | 0.02013 | 0.002677 | lna extracted, rest schematic | met |
| wake_drift_after_sleep | <= 200 uV | 25.84 | 16.42 | 34.04 | lna extracted, rest schematic | met |
| recovery_spike | -1 to 1 dB | -0.005051 | -0.0106 | 0.001344 | lna extracted, rest schematic | met |
| recovery_during_wake | <= 200 uV | 0.09296 | - | - | lna extracted, rest schematic | met |
| model_trimmed_corner | 0.5 to 2 Hz | 0.9924 | 0.9866 | 1.027 | model | met |
| lfp_thd | <= 1 % | 0.1696 | 0.1848 | 0.1041 | lna extracted, rest schematic | met |
| lfp_shift | <= 50 uV | 32.73 | 15.8 | 10.9 | lna extracted, rest schematic | met |
| linearity_1khz | <= 1 % | 0.2896 | 0.3755 | 0.2432 | lna extracted, rest schematic | met |
| adc_mux | <= 20 uV | 4.689 | 2.071 | 3.893 | lna extracted, rest schematic | met |
<!-- end of generated table -->

The pending list (signoff/pending), which CI prints with each reason, holds five of the project's own open items and no row of the specification: the CPU budget of CI (see Sign-off), the upper corner at the crossings, the field potential's shift over mismatch, the LNA's phase margin in the blank state with the loop broken at its input gates (lna_margin_gate_break, 54.3 degrees at tt against 60, described with the results above), and vpl's settling at 70 C after an early release from power-down following power-up (powerup_vpl_hot, described with the project's rows above; the row wake_after_powerup holds there). The upper corner is missed at four crossings of the specification's ranges outside CI (6.00 kHz to 8.83 kHz against 6.4 kHz to 8.6 kHz, signoff sim of the gain bench at each crossing), because the push-pull pair's gm follows kT/q at a fixed bias current. Three attempts to bias the pair from the always-on reference did not help, because that reference's current does not rise with temperature (design notes, "Upper corner at the crossings"). The field potential's mean shift (lfp_shift) is met on nominal devices at every corner at the trimmed codes, 32.7 uV, 15.8 uV and 10.9 uV at tt, slow and fast (sign-off run), but over 8 mismatch samples it reached 215.7 uV at tt, 240.7 uV at slow and 383.5 uV at fast with a 6 s run (`make lfp-mismatch`, run at code 7 at every corner before the vpr leakage compensator was resized, and not run again since). The pseudo-resistor's two halves are current limits under a field potential, and their threshold mismatch, the OTA's offset and the trim DAC's two branches each move the balance between them. The halves are now W = 1 um, L = 4 um, which cut the spread at tt by about three against L = 1 um, and the design notes give each attempt. At ff and 70 C the leakage compensator on vpr holds the balance at code 5, the code trimmed there, and a channel trimmed one code away shifts by about 55 uV before its mismatch is counted (signoff sim, lfp bench at fast at codes 4 to 7). You should expect a field potential of a few millivolts to move a channel's baseline by up to a few hundred microvolts input-referred until this is mended.

In CI's clone signoff's lock check has no locked original beside the project to compare with, so it reports not applicable there. signoff/fusrec.limits.toml and signoff/lna.limits.toml are byte copies of the locked limits, and the lock check passes where the originals are present.

## Drawn core

The lna core is drawn by layout/lna.tcl from the kit's Magic device generators, and `make layout` writes it to build/layout/lna.gds. The capacitor array is a common-centroid 10 x 10 block of C1 units inside a ring of dummy units, with C2 in the ring on the side facing the OTA. The input pair is four 28-finger instances a side in ABBA over BAAB with dummies, and every other matched pair of devices is split ABBA. signoff/lna.toml signs it off on its own: DRC in the kit's KLayout deck and in Magic, LVS, extraction and the row core_gain (lout over ain at 1 kHz with 16 mismatch samples on the extracted netlist), which gives 39.91 dB to 40.00 dB over its 48 runs with the L = 4 um pseudo-resistor (`signoff run signoff/lna.toml`). Its area (lna.area_um2) is 26442 um2 (125.0 um x 211.6 um). The picture below is doc/lna_layout.png, written from the GDS by scripts/layout_png.py.

![lna core](doc/lna_layout.png)

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help` describes it). It judges every row of the specification from the project's benches. Only a run whose last line is SIGNOFF PASS is signed off. While rows of the specification stand on the pending list, the run ends in SIGNOFF OPEN and the channel is not signed off. CI's last run on a clean clone with an empty HOME (commit 3fdbb45) ended in SIGNOFF PASS for signoff/fusrec.toml and signoff/lna.toml, with 43 of 43 rows met and every planted fault caught, in 67.6 minutes on 8 cores and 26,462 s of CPU, 7.4 hours (user plus system, as /usr/bin/time reports), with nothing else running beside it. The runs of commits 37f3415 and 42114c6, whose benches and netlists are the same, took 101.3 minutes and 41,259 s and 85.0 minutes and 34,807 s, also with nothing beside them, so this machine's own speed moves CI's time by up to a half. That is far over the 45 minutes and the 3 hours that CI should take. On the same machine the run before it took 76.8 minutes and 30,745 s, and the train bench's deck from before the trim DAC's power-down window took 482 s alone, where an earlier CI run timed it at 215 s a corner; the window itself adds about 15 % to a transient and 6.5 s to each channel's operating point. Every sign-off time-out is tripled (patience = 3) so that slower machines do not stop benches. The CPU budget stands on the pending list as ci_cpu_budget, and the design notes ("CI time after the range stage") list the heaviest benches.

## Use

You need ngspice, Magic, Icarus Verilog (iverilog, vvp), Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, Python 3.11 with pytest and matplotlib, GNU make and `signoff`, with the SKY130 PDK under PDK_ROOT. The layout picture needs KLayout's Python module (the interpreter in $PYTHON_EXE has it).

| Command | What it does |
|---|---|
| `make` | draws the lna core, runs the channel bench at tt and prints its figures |
| `make layout` | draws the lna core into build/layout/lna.gds with Magic (layout/lna.tcl) |
| `make test` | runs the project's own tests, prints the pending list and runs `signoff run` on every configuration in signoff/; it fails on SIGNOFF FAIL or ERROR |
| `make bench BENCH=gain CORNER=slow` | runs one bench at one corner |
| `make trim CORNER=slow` | runs the production trim search on transistor simulations at one corner |
| `make logic` | runs the sequencer's reset test and its self-checking bench on the model in Icarus |
| `make flow` | takes the sequencer through the stock OpenROAD flow into build/flow |
| `make model-params` | regenerates model/params_tt.txt from the model bench at tt and 37 C |
| `make model-recording` | records 10 s with a 100 Hz stimulation train on the model, blanking from the sequencer (MODEL_ARGS=+noise=0 turns the model's noise off) |
| `make model-trim` | gives the model's lower corner at every code at 0 C, 37 C and 70 C from parameters extracted at tt |
| `make results` | prints the results table above from the last sign-off run |
| `make datasheet` | draws the datasheet's plots and fills its characteristics table from the last sign-off run |
| `make review` | runs the design-review decks in benches/review, outside CI |
| `make crossings` | runs the short benches at the crossings of the specification's ranges (benches/review/crossings.toml), outside CI, with the project's row wake_ripple (lout at most 1 mV peak-to-peak in the wake's slots 5 to 14, with the LNA in reset and rec and drive low), 0.095 mV to 0.296 mV at the nine crossings (signoff sim) |
| `make input-range` | runs the 40 Hz and 1 kHz sines at 2.5 mV to 6 mV amplitude at every corner for the datasheet's input range, outside CI |
| `make lfp-mismatch` | runs the field potential's sine over 8 mismatch samples at every corner for 6 s, long enough for lout's mean to settle in most samples, outside CI (LFP_SECONDS sets the length) |

.ci/run installs what CI needs and calls `make test`, which draws the layout before `signoff run` on signoff/fusrec.toml and signoff/lna.toml. The recovery benches compile the sequencer into their own run folders for d_cosim, and the model bench compiles the model, so nothing else is built beforehand.

A production tester trims the lower corner with scripts/trim.py. It changes the code, waits 0.2 s, pulses elec by 50 uV for 0.3 s and samples out every 10 ms from 5 ms after each edge. `python3 scripts/trim.py FILE` reads such a record, a CSV with the columns code, time_s, elec_v and out_v, and prints each code's corner, the code closest to 1 Hz and the test time.

## Folder layout

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE subcircuits |
| benches/ | ngspice decks, the electrode and stimulator models, the ADC model, the tester fixture of the trim bench, the sequencer's d_cosim wrapper and the bench figure script |
| benches/review/ | design-review decks, the crossings configuration, run outside CI |
| layout/ | the Magic script that draws the lna core |
| logic/ | the sequencer, its reset test, its self-checking bench and the script that runs both |
| flow/ | the OpenROAD flow configuration, constraints and run script for the sequencer |
| model/ | the real-number model, its parameter extraction, its committed parameters at tt and its long runs |
| scripts/ | the production trim script and its bench, the trim DAC netlist generator, the results table, the datasheet plots and the layout picture |
| signoff/ | the sign-off configurations, the copies of the locked limits and the pending list |
| tests/ | unit tests of the netlists and scripts, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet with its plots (written by scripts/datasheet.py from the sign-off run), design review table, design notes and the picture of the drawn core (doc/lna_layout.png, written by scripts/layout_png.py from build/layout/lna.gds) |
