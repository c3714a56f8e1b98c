# fusrec datasheet

fusrec is one recording channel of a multielectrode-array chip that stimulates and records cultured neurons and brain slices, delivered as a hard macro in SKY130 (nfet_01v8, pfet_01v8 and cap_mim_m3_1, with one res_high_po_0p69 poly resistor in the sample-and-hold's ain tie). It amplifies its electrode by 40 dB between a trimmed 1 Hz lower corner and a 7.5 kHz upper corner and drives the sampling capacitor of an ADC. Its main figure is recovery: 1.0 ms after a stimulus on its own electrode ends, the output is back within 200 uV input-referred of its level before the stimulus, and it records spikes again.

Recovery comes from fast stimulation reset. Before the pulse an auto-zeroed sample-and-hold stores the electrode's resting level. During the pulse the amplifier's input is disconnected from the electrode and driven by the hold buffer, with the amplifier in reset. After the pulse the same buffer drives the electrode back to the held level, the input reconnects with the same level on both sides, and the reset is released last. A SystemVerilog sequencer at 100 kHz runs the wake-up, the blanking and the reset from two requests, blank and pd_req.

## Block diagram

```
                   rec                            lna
 elec --+-------[SW_rec]-------+-- ain --|C1|--+-- inn --[OTA -]
        |                      |               |         [OTA +]-- ref
        |                 [SW_drive]           +--C2--+
        |                      |               +--PR--+-- lout --+-- output_stage -- out --> ADC (switch, 2 pF)
        +-------[SW_dis]-------+-- buf         +-rst--+
        |                           |
        +-----> sample_hold --------+          PR gates <-- vpr, vpl <-- trim_dac <-- trim[3:0]
                                               bias: ibias (1 uA) --> OTA, buffers; dac reference always on

 blank, pd_req --> sequencer (100 kHz) --> pd, track, rec, drive, discharge, rst
```

| Block | Function |
|---|---|
| lna | PMOS-input folded-cascode OTA with cascoded input pair, C1 = 100 MIM units, C2 = 1 unit, pseudo-resistor of two mirror-image PMOS halves in series, PMOS reset switch; drawn in layout |
| trim_dac | 4-bit current DAC into two diode-connected replicas that set vpr and vpl, the gate biases of the pseudo-resistor's halves on inn and on lout; stays on in power-down, so at a wake from power-down vpr and vpl are at their recording levels once they have settled after power-up; for about 0.2 s after power-up, or until pd falls, followers drive each replica's gate from its drain, so vpr settles within about 14 ms of the supply ramp if pd stays high that long (within 6 mV 9.1 ms to 13.9 ms after it, signoff sim of the powerup bench at every corner and 70 C crossing), while a release before that leaves vpr short of its level until the replica, now a diode on the dac's current, settles; vpl at 70 C is the open item powerup_vpl_hot |
| sample_hold | auto-zeroed flip-around sample-and-hold with a telescopic-cascode hold buffer, SW_rec, SW_drive and SW_dis, and a tie of ain to ref while SW_rec and SW_drive are both open; the buffer's output is held at ref in power-down, so the electrode is neither pulled nor kicked at wake |
| output_stage | push-pull source-follower pair at about 4 nA at rest that sets the upper corner and slews far above its rest current, and a 4 uA NMOS follower that drives the ADC |
| bias | cascode bias from ibias, cut in power-down, and a self-biased reference for the DAC |
| sequencer | SystemVerilog state machine (logic/sequencer.sv), 100 kHz |

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V | one supply for the channel and the sequencer |
| elec | analog | ref at rest, up to ref + 0.42 V during a 2 uA stimulus | electrode |
| ref | analog input | vdd/2 | bath reference, the OTA's non-inverting input |
| out | analog output | 0.486 V at rest at tt, 0.41 V at slow, 0.55 V at fast (recording_out, sign-off run), vss in power-down | drives the ADC's 2 pF sampling capacitor |
| ibias | analog input | 1 uA sunk | bias current from the system, none flows in power-down |
| trim0 to trim3 | digital input | 0 V / vdd, static | lower-corner code, trim0 the LSB |
| pd, track, rec, drive, discharge, rst | digital input | 0 V / vdd | channel controls, driven by the sequencer |

| Sequencer pin | Direction | Description |
|---|---|---|
| clk | input | 100 kHz, one 10 us slot a cycle |
| rst_n | input | active-low reset; the sequencer starts in off and wakes once pd_req is low |
| pd_req | input | high asks for power-down |
| blank | input | the stimulator's request, high at least 50 us before its pulse and low within 10 us after the pulse ends |
| pd, track, rec, drive, discharge, rst | output | to the channel's control pins |

## Operation

In recording, track and rec are high and pd, drive, discharge and rst are low. In power-down pd, track, rec and rst are high. The sequencer synchronises blank and pd_req and counts 10 us slots from the clock edge that first sees each change. The table gives each output's slot.

| Slot | After blank rises | After blank falls | After pd_req falls |
|---|---|---|---|
| 0 | track = 0 | discharge = 1 | rec = 0, track = 0, pd stays 1 |
| 1 | rec = 0, drive = 1, rst = 1 | | pd = 0 |
| 5 | | | track = 1 |
| 19 | | | track = 0 |
| 20 | | discharge = 0, drive = 0, rec = 1, track = 1 | drive = 1 |
| 21 | | | drive = 0, rec = 1, track = 1 |
| 22 | | rst = 0 | |
| 31 | | | rst = 0 |

```
 blank      ___/~~~~~~~~~~~~~~~~~~~~~~~~\__________________________________
 stimulus   ________/\/\/\/\/\/\/\/\/\/____________________________________
 track      ~~~~~\______________________________________/~~~~~~~~~~~~~~~~~~
 rec        ~~~~~~~\____________________________________/~~~~~~~~~~~~~~~~~~
 drive      _______/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\__________________
 discharge  ___________________________/~~~~~~~~~~~~~~~~\__________________
 rst        _______/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______________
            |<-50us->|<--- 405 us --->|<--- 20 slots --->|2|
```

The outputs move one to two clock periods after their pin, so rec falls 20 us to 30 us after blank rises, within the stimulator's 50 us lead. The states are off, wake, record, blank and restore, in that order of precedence. The wake keeps the electrode off the amplifier and the hold buffer until both are biased. SW_rec and the hold buffer's input open one slot before pd falls, and the sample-and-hold ties ain to ref until drive takes it to the buffer's sample. The buffer tracks the electrode again from slot 5 and samples it at slot 19, drive takes ain to that sample at slot 20, and SW_rec reconnects at slot 21 with ain at the electrode's level. A blank during the wake is handled as in recording with rst held, and rst falls at the later of 31 slots after pd_req falls and 22 slots after blank falls. A new blank during the restore returns to blank and keeps the earlier sample. If blank is high when power-down ends, or rises before the wake's slot 5, there is no sample of the electrode yet and the discharge is skipped. drive and discharge are only ever high while track is low.

The lower corner is trimmed once in production by scripts/trim.py. The tester changes the code, waits 0.2 s, pulses elec by 50 uV for 0.3 s, samples out every 10 ms, and fits the decay after each edge. A bisection from code 7 finds the code closest to 1 Hz in four codes, 3.2 s of tester time. It relies on a lower corner that rises with the code, which the row trim_monotonic holds at every corner at 0 C, 37 C and 70 C, and it measures all 16 codes if a record breaks that order.

## Electrical characteristics

Each row gives its limit and the minimum, typical and maximum over the corners and mismatch samples of the sign-off run that CI makes (`signoff run signoff/fusrec.toml`). Typical is the median at tt. The corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, res and cap high) and fast (ff, 1.98 V, 70 C, res and cap low). The lna core is simulated from its drawn and extracted layout and the other blocks from their schematics with junction areas and estimated wire loads. The sequencer's rows come from its RTL in Icarus and from its routed netlist, and model_lower_corner compares the real-number model with the transistors.

<!-- generated by scripts/datasheet.py -->
| Row | Limit | Min | Typ | Max | Unit | Netlist | Runs |
|---|---|---|---|---|---|---|---|
| gain | 39 to 41 | 39.37 | 39.52 | 39.56 | dB | lna extracted, rest schematic | 48 |
| noise | <= 8 | 5.856 | 5.964 | 6.166 | uVrms | lna extracted, rest schematic | 3 |
| lower_corner | 0.5 to 2 | 0.9487 | 0.9959 | 0.9976 | Hz | lna extracted, rest schematic | 3 |
| recovery | <= 200 | 15.87 | 24.04 | 73.55 | uV | lna extracted, rest schematic | 24 |
| wake | <= 200 | 17.84 | 26.1 | 34.05 | uV | lna extracted, rest schematic | 3 |
| active_power | <= 60 | 40.64 | 40.64 | 40.64 | uW | lna extracted, rest schematic | 1 |
| pd_current | <= 100 | 4.105 | - | 4.105 | nA | lna extracted, rest schematic | 1 |
| lower_corner_0c | 0.3 to 3 | 1.689 | 1.852 | 2.048 | Hz | lna extracted, rest schematic | 3 |
| lower_corner_70c | 0.3 to 3 | 0.8599 | 0.8909 | 0.9212 | Hz | lna extracted, rest schematic | 3 |
| spike_after_stimulus_typical | -1 to 1 | 0.007614 | 0.007614 | 0.007614 | dB | lna extracted, rest schematic | 1 |
| spike_after_stimulus | -1 to 1 | 0.001098 | 0.007614 | 0.008089 | dB | lna extracted, rest schematic | 3 |
| lna_phase_margin | >= 60 | 70.3 | 70.38 | 73.3 | deg | lna extracted, rest schematic | 3 |
| buffer_phase_margin | >= 60 | 83.63 | 84.02 | 84.02 | deg | lna extracted, rest schematic | 3 |
| model_lower_corner | <= 20 | 2.851 | 3.567 | 4.332 | % | model against transistors | 3 |
| sequencer_bench | <= 0 | 0 | 0 | 0 |  | RTL in Icarus | 1 |
| sequencer_reset | <= 0 | 0 | 0 | 0 |  | RTL in Icarus | 1 |
| flow_routed | <= 0 | 0 | 0 | 0 |  | routed sequencer | 1 |
| flow_setup_slack | >= 0 | 7997 | 7997 | 7997 | ns | routed sequencer | 1 |
| flow_hold_slack | >= 0 | 0.09136 | 0.09136 | 0.09136 | ns | routed sequencer | 1 |
| trim_monotonic | <= 0 | 0 | 0 | 0 |  | lna extracted, rest schematic | 3 |
| supply_rejection_1khz | >= 40 | 60.22 | 65.57 | 66.51 | dB | lna extracted, rest schematic | 3 |
| drift_after_restore | <= 200 | 16.92 | 24.53 | 31.88 | uV | lna extracted, rest schematic | 3 |
| channel_residual | <= 200 | 16.46 | 24.81 | 96.06 | uV | lna extracted, rest schematic | 24 |
| train_recovery | <= 200 | 20.95 | 29.8 | 74.44 | uV | lna extracted, rest schematic | 3 |
| adc_sampling | <= 20 | 2.064 | 2.789 | 2.789 | uV | lna extracted, rest schematic | 3 |
| upper_corner | 6400 to 8600 | 7069 | 7554 | 7815 | Hz | lna extracted, rest schematic | 3 |
| drift_offset_plus | <= 200 | 16.93 | 24.52 | 32.03 | uV | lna extracted, rest schematic | 3 |
| drift_offset_minus | <= 200 | 16.89 | 24.55 | 31.83 | uV | lna extracted, rest schematic | 3 |
| wake_drift | <= 200 | 17.58 | 25.85 | 33.95 | uV | lna extracted, rest schematic | 3 |
| wake_vpr | <= 6 | 0.002683 | 0.00672 | 0.00672 | mV | lna extracted, rest schematic | 3 |
| wake_electrode | <= 200 | 33.49 | 37.36 | 39.33 | uV | lna extracted, rest schematic | 3 |
| wake_vpl | <= 6 | 0.06944 | 0.08611 | 0.08611 | mV | lna extracted, rest schematic | 3 |
| reference_startup | <= 10 | 0 | 5.03 | 6.975 | ms | lna extracted, rest schematic | 12 |
| wake_after_powerup | <= 200 | 24.57 | 33.86 | 33.86 | uV | lna extracted, rest schematic | 3 |
| wake_after_sleep | <= 200 | 17.44 | 26.09 | 34.25 | uV | lna extracted, rest schematic | 3 |
| wake_vpr_after_sleep | <= 6 | 0.0001797 | 0.0001797 | 0.001054 | mV | lna extracted, rest schematic | 3 |
| wake_electrode_after_sleep | <= 200 | 33.56 | 37.36 | 39.65 | uV | lna extracted, rest schematic | 3 |
| wake_vpl_after_sleep | <= 6 | 0.002677 | 0.07401 | 0.07401 | mV | lna extracted, rest schematic | 3 |
| wake_drift_after_sleep | <= 200 | 16.42 | 25.84 | 34.04 | uV | lna extracted, rest schematic | 3 |
| recovery_spike | -1 to 1 | -0.0106 | 0.0007443 | 0.003335 | dB | lna extracted, rest schematic | 24 |
| recovery_during_wake | <= 200 | 0.09296 | 0.09296 | 0.09296 | uV | lna extracted, rest schematic | 1 |
| model_trimmed_corner | 0.5 to 2 | 0.9866 | 0.9924 | 1.027 | Hz | model | 3 |
| lfp_thd | <= 1 | 0.1041 | 0.1696 | 0.1848 | % | lna extracted, rest schematic | 3 |
| lfp_shift | <= 50 | 10.9 | 32.73 | 32.73 | uV | lna extracted, rest schematic | 3 |
| linearity_1khz | <= 1 | 0.2432 | 0.2896 | 0.3755 | % | lna extracted, rest schematic | 3 |
| adc_mux | <= 20 | 2.071 | 4.689 | 4.689 | uV | lna extracted, rest schematic | 3 |
<!-- end of generated table -->

## Supply rejection

The table gives the rejection of a ripple on vdd at out and referred to elec (out over vdd divided by out over elec) at each corner, with ref held by its own source as a system reference holds it (psrr bench, .ac, sign-off run). A ripple on ref itself is not in this table, so give ref a source of its own rather than a divider on vdd.

<!-- supply rejection, generated by scripts/datasheet.py -->
| Ripple on vdd | At out, tt | slow | fast | Input-referred, tt | slow | fast |
|---|---|---|---|---|---|---|
| 100 Hz | 25.9 dB | 20.6 dB | 27.1 dB | 65.6 dB | 60.2 dB | 66.5 dB |
| 1 kHz | 26.0 dB | 20.7 dB | 27.1 dB | 65.6 dB | 60.2 dB | 66.5 dB |
| 10 kHz | 28.2 dB | 23.9 dB | 28.9 dB | 63.4 dB | 58.7 dB | 64.1 dB |
| 100 kHz | 31.3 dB | 29.1 dB | 31.7 dB | 46.0 dB | 43.0 dB | 46.8 dB |
<!-- end of supply rejection -->

## Curves

The plots below and the characteristics table above are written by scripts/datasheet.py (`make datasheet`) from the run folders of the sign-off run.

Gain, out over elec, and phase at each corner (gain bench):

![gain](datasheet_gain.png)

Input-referred noise density, electrode excluded (noise bench, .noise):

![noise](datasheet_noise.png)

Recovery at tt (mismatch sample 1) with the sequencer in Icarus through d_cosim, the output input-referred about its recording level, with a 100 uV test spike before and 1.0 ms after the stimulus (recovery bench).

![recovery](datasheet_recovery.png)

Lower corner over the trim code at 0 C, 37 C and 70 C at each process and supply corner (trim_sweep bench, .ac):

![trim](datasheet_trim.png)

The drawn lna core (layout/lna.tcl):

![lna core](lna_layout.png)

## Figures you look up

The typical figures are at tt and the ranges span the three corners and their mismatch samples, from the sign-off run unless the conditions name another run.

| Figure | Typical | Range | Conditions |
|---|---|---|---|
| Gain, out over elec | 39.52 dB | 39.37 dB to 39.56 dB | 1 kHz, 16 mismatch samples a corner |
| Lower corner after trim | 0.996 Hz | 0.949 Hz to 0.998 Hz | 37 C, production trim (codes 7, 10 and 5 at tt, slow and fast) |
| Lower corner with the 37 C code | 1.85 Hz at 0 C, 0.89 Hz at 70 C | 1.69 Hz to 2.05 Hz, 0.86 Hz to 0.92 Hz | |
| Upper corner | 7.55 kHz | 7.07 kHz to 7.82 kHz | set by the output stage, ADC switch open |
| Input-referred noise, 100 Hz to 10 kHz | 5.97 uVrms | 5.86 uVrms to 6.17 uVrms | .noise, electrode excluded |
| Input range, 1 % THD at 40 Hz | about 5.0 mV amplitude | about 4.0 mV (slow) to 5.0 mV | sine in series with the electrode (make input-range on the L = 1 um pseudo-resistor at code 7, not run again since; log interpolation between 4.5 mV and 6 mV, and between 3.5 mV and 4.5 mV at slow) |
| Input range, 1 % THD at 1 kHz | about 4.7 mV amplitude | about 3.7 mV (slow) to 4.9 mV | same run |
| THD and mean shift of a 5 mVpp field potential at 40 Hz | 0.17 %, 32.7 uV | 0.10 % to 0.18 %, at most 32.7 uV | nominal devices at the trimmed codes; over 8 mismatch samples the shift reached 384 uV at fast (make lfp-mismatch, see open items) |
| THD of a 5 mVpp sine at 1 kHz | 0.29 % | 0.24 % to 0.38 % | |
| Recovery, worst from 1.0 ms to 3 ms after the second phase ends, against the recording level | 23.9 uV | 15.9 uV to 73.6 uV | whole channel with the sequencer, 8 mismatch samples a corner |
| Reset-release step of the restore | -23.9 uV | -16.0 uV to -35.8 uV | input-referred, same runs |
| Test spike change 1.0 ms after the stimulus | 0.000 dB | -0.011 dB to 0.003 dB | same runs |
| Residual with blanking from sources, worst from 1.0 ms to 3 ms after the stimulus | 24.8 uV | 16.5 uV to 96.1 uV | channel bench, 8 mismatch samples a corner |
| Drift after a restore, input-referred, worst from 1.0 ms to 250 ms after the stimulus | 24.6 uV | 16.9 uV to 32.0 uV | electrode at ref and 100 mV either side (drift_after_restore, drift_offset_plus, drift_offset_minus); controls driven with edges of 5 ns through 1 kOhm; the faster edges of the sequencer's standard cells leave a larger pedestal on the electrode, and with 1 ns edges the rows read 49.1 uV to 54.5 uV at fast against 31.8 uV to 32.0 uV (signoff sim of the drift bench at fast with only the edge time changed) |
| Wake, 500 us to 1 ms after pd falls | 26.1 uV | 17.8 uV to 34.1 uV | from the power-down operating point |
| Wake drift, 1 ms to 250 ms after pd falls | 25.9 uV | 16.4 uV to 34.0 uV | from the power-down operating point and after 1 s of power-down |
| Lower corner's bias after wake, vpr and vpl - lout | 0.007 mV and 0.086 mV off | at most 0.007 mV and 0.086 mV, also after 1 s of power-down | 500 us to 1 ms after release; the DAC stays on in power-down, so the lower corner needs no settling once vpr and vpl have settled after power-up |
| Wake 20 ms after a supply ramp from 0 V, 500 us to 2 s after pd falls | 33.9 uV | 24.6 uV to 33.9 uV | 100 us ramp with no initial condition, in power-down until release; vpr is within 6 mV of its level 9 ms to 14 ms after the ramp; at 70 C vpl needs 0.9 s to more than 2 s after such a release (open items), while out stays within 28.3 uV (crossings run); released 1 ms after a 1 us or a 10 ms ramp at fast, 33.5 uV and 63.8 uV; over 4 mismatch samples a corner at the corner's code, up to 43.7 uV at tt and 94.3 uV at fast (signoff sim); divided by the nominal gain of 89.1 |
| Electrode's interface at wake | 37.4 uV | 33.5 uV to 39.7 uV | largest excursion from 20 us before release to 1 ms after it, also after 1 s of power-down |
| Start-up of the DAC's reference | 5.0 ms | 0 ms to 6.98 ms | after supply ramps of 100 us, 1 ms, 10 ms and 100 ms, in power-down, to within 1 mV |
| Active power | 40.6 uW | | tt, ibias included |
| Power-down current | | 4.1 nA | fast (ff, 1.98 V, 70 C) |
| ADC load, dedicated ADC | 2 pF sampling capacitor | sample error at most 2.8 uV input-referred | 30 kS/s, 2 us acquisition, capacitor returned at vdd/2 |
| ADC load behind the 16-channel multiplexer | 4.7 uV | 2.1 uV to 4.7 uV | 30 kS/s, 1 us acquisition, capacitor arriving at vss, vdd/2 and vdd - 0.4 V |
| Slew rate of the corner-setting stage | 1.56 V/us rising, 1.43 V/us falling | 1.24 V/us to 1.75 V/us | block run of the output stage with the bias block, 0.5 V step on lout |
| LNA and hold-buffer phase margin | 70.4 and 84.0 degrees | at least 70.3 and 83.6 degrees | injected at each amplifier's reference input (stability bench), worst of their reset and load states, which reads higher than a break at the inverting input in the LNA's reset state: broken at its input devices' gates, the LNA's blank state gives 54.3 degrees at tt, under the 60 degrees (block run, design notes, "LNA loop in the wake"; open items); the hold buffer was not broken at its gates |
| Area of the drawn lna core | 26442 um2 | | 125.0 um x 211.6 um; the other blocks are not drawn yet |
| Sequencer | 202 cells, 1603 um2 of cells | die 4661 um2 | stock OpenROAD flow on sky130hd, hold slack 0.091 ns, setup slack 7997 ns |

Input-referred figures divide by the gain measured in the same run where it has a test spike, and by 89.1 otherwise. The noise of the clocked channel comes from .noise in recording, because ngspice's devices are silent in transient, so it is an estimate. The real-number model (model/fusrec.sv) agrees with the transistors' trimmed lower corner within 4.33 % (3.57 %, 2.85 % and 4.33 % at tt, slow and fast), and its long runs gave a worst residual of 45.1 uV over 10 s of 100 Hz stimulation with its noise source on, on the parameters extracted before the repairs of the signed-off channel's review (`make model-recording`, design notes), not yet rerun on the present ones.

## Open items

The sign-off run of this datasheet's figures (CI on commit 37f3415; CI on commit 3fdbb45, with the same netlists and benches, regenerates the same tables and plots) ends in SIGNOFF PASS for signoff/fusrec.toml and signoff/lna.toml. The pending list (signoff/pending) holds five of the project's own items, and no row of the specification:

| Item | Status |
|---|---|
| upper_corner_crossings | The project's own upper-corner row (6.4 kHz to 8.6 kHz) is missed at four crossings of the specification's ranges outside CI: 6.00 kHz at ss 1.62 V 70 C, 6.29 kHz at ff 1.98 V 70 C with res and cap high, 8.83 kHz at ff 1.62 V 0 C and 8.80 kHz at ss 1.62 V 0 C with res and cap low (signoff sim of the gain bench at each crossing). The push-pull pair's gm follows kT/q at a fixed bias current, and three attempts to bias it from the always-on reference failed, because that current does not rise with temperature. |
| lfp_shift_mismatch | The field potential's mean shift is at most 32.7 uV on nominal devices at the trimmed codes, but over 8 mismatch samples with 6 s runs it reached 215.7 uV at tt, 240.7 uV at slow and 383.5 uV at fast, input-referred (make lfp-mismatch, at code 7 at every corner before the vpr leakage compensator was resized for code 5 at fast, not run again since). The two halves of the pseudo-resistor act as current limits under a large swing, and their mismatch moves lout's mean. At ff and 70 C a channel trimmed one code away from code 5 shifts by about 55 uV more on nominal devices. Expect a baseline shift of up to a few hundred microvolts during a large field potential until this is mended. |
| powerup_vpl_hot | After a supply ramp, with pd falling 20 ms after it, vpl at 70 C is overdriven by 25 mV to 140 mV at release and needs 0.94 s to 1.77 s to come within 6 mV of its level, and more than 2 s at ss 1.62 V 70 C and tt 1.62 V 70 C (signoff sim, powerup bench at fast and the 70 C crossings). Held in power-down it settles in about 0.1 s. The wake row after power-up holds at every corner and crossing run. |
| lna_margin_gate_break | With the loop broken at its input devices' gates by double injection, the LNA's blank state (reset closed, hold buffer driving ain) has 54.3 degrees of phase margin at tt, under the specification's 60 degrees (block runs outside the sign-off run, design notes, "LNA loop in the wake"). The stability bench, which injects at the OTA's reference input and signs off lna_phase_margin, reads at least 70.3 degrees. Slow, fast and the hold buffer were not broken at the gates. |
| ci_cpu_budget | The project's CI took 7.4 hours of CPU and 67.6 minutes on 8 cores in its last run (101.3 minutes and 11.5 hours, and 85.0 minutes and 9.7 hours, in the two runs before, with the same benches), on a machine that ran an unchanged bench 2.2 times as long as an earlier one (3.33 hours and 31.6 minutes before the trim DAC's power-down window), over the 3 hours that let it run on 2 cores. It does not bear on the channel's figures. |

Only the lna core is drawn. The trim DAC, the sample-and-hold, the output stage and the bias are simulated from their schematics with estimated wire loads, and their layout, the macro's floorplan and its area are not done yet.
