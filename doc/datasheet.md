# fusrec datasheet

fusrec is one recording channel of a multielectrode-array chip that stimulates and records cultured neurons and brain slices, delivered as a hard macro in SKY130 (nfet_01v8, pfet_01v8 and cap_mim_m3_1). It amplifies its electrode by 40 dB between a trimmed 1 Hz lower corner and a 7.5 kHz upper corner and drives the sampling capacitor of an ADC. Its main figure is recovery: 1.0 ms after a stimulus on its own electrode ends, the output is back within 200 uV input-referred of its level before the stimulus, and it records spikes again.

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
| trim_dac | 4-bit current DAC into two diode-connected replicas that set vpr and vpl, the gate biases of the pseudo-resistor's halves on inn and on lout; stays on in power-down |
| sample_hold | auto-zeroed flip-around sample-and-hold with a telescopic-cascode hold buffer, SW_rec, SW_drive and SW_dis; the buffer's output is held at ref in power-down, so the electrode is neither pulled nor kicked at wake |
| output_stage | push-pull source-follower pair at about 4 nA at rest that sets the upper corner and slews far above its rest current, and a 4 uA NMOS follower that drives the ADC |
| bias | cascode bias from ibias, cut in power-down, and a self-biased reference for the DAC |
| sequencer | SystemVerilog state machine (logic/sequencer.sv), 100 kHz |

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V | one supply for the channel and the sequencer |
| elec | analog | ref at rest, up to ref + 0.42 V during a 2 uA stimulus | electrode |
| ref | analog input | vdd/2 | bath reference, the OTA's non-inverting input |
| out | analog output | about 0.6 V at rest at tt, vss in power-down | drives the ADC's 2 pF sampling capacitor |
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

In recording, track and rec are high and pd, drive, discharge and rst are low. The sequencer synchronises blank and pd_req and counts 10 us slots from the clock edge that first sees each change. The table gives each output's slot.

| Slot | After blank rises | After blank falls | After pd_req falls |
|---|---|---|---|
| 0 | track = 0 | discharge = 1 | pd = 0, rst stays 1 |
| 1 | rec = 0, drive = 1, rst = 1 | | |
| 20 | | discharge = 0, drive = 0, rec = 1, track = 1 | |
| 22 | | rst = 0 | |
| 30 | | | rst = 0 |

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

The outputs move one to two clock periods after their pin, so rec falls 20 us to 30 us after blank rises, within the stimulator's 50 us lead. The states are off, wake, record, blank and restore, in that order of precedence. A blank during the wake is handled as in recording with rst held, and rst falls at the later of 30 slots after pd_req falls and 22 slots after blank falls. A new blank during the restore returns to blank and keeps the earlier sample. If blank is high when power-down ends, the discharge is skipped. drive and discharge are only ever high while track is low.

The lower corner is trimmed once in production by scripts/trim.py. The tester changes the code, waits 0.2 s, pulses elec by 50 uV for 0.3 s, samples out every 10 ms, and fits the decay after each edge. A bisection from code 7 finds the code closest to 1 Hz in four codes, 3.2 s of tester time. It relies on a lower corner that rises with the code, which the row trim_monotonic holds at every corner at 0 C, 37 C and 70 C, and it measures all 16 codes if a record breaks that order.

## Electrical characteristics

Each row gives its limit and the minimum, typical and maximum over the corners and mismatch samples of the sign-off run that CI makes (`signoff run signoff/fusrec.toml`). Typical is the median at tt. The corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, res and cap high) and fast (ff, 1.98 V, 70 C, res and cap low). The lna core is simulated from its drawn and extracted layout and the other blocks from their schematics with junction areas and estimated wire loads. The sequencer's rows come from its RTL in Icarus and from its routed netlist, and model_lower_corner compares the real-number model with the transistors.

<!-- generated by scripts/datasheet.py -->
| Row | Limit | Min | Typ | Max | Unit | Netlist | Runs |
|---|---|---|---|---|---|---|---|
| gain | 39 to 41 | 39.77 | 39.81 | 39.83 | dB | lna extracted, rest schematic | 48 |
| noise | <= 8 | 5.842 | 5.948 | 6.145 | uVrms | lna extracted, rest schematic | 3 |
| lower_corner | 0.5 to 2 | 0.9736 | 1.028 | 1.028 | Hz | lna extracted, rest schematic | 3 |
| recovery | <= 200 | 12.37 | 24.71 | 111.7 | uV | lna extracted, rest schematic | 10 |
| wake | <= 200 | 20.23 | 27.78 | 44.83 | uV | lna extracted, rest schematic | 3 |
| active_power | <= 60 | 37.05 | 37.05 | 37.05 | uW | lna extracted, rest schematic | 1 |
| pd_current | <= 100 | 3.101 | - | 3.101 | nA | lna extracted, rest schematic | 1 |
| lower_corner_0c | 0.3 to 3 | 0.9819 | 1.13 | 1.155 | Hz | lna extracted, rest schematic | 3 |
| lower_corner_70c | 0.3 to 3 | 1.996 | 2.211 | 2.268 | Hz | lna extracted, rest schematic | 3 |
| spike_after_stimulus_typical | -1 to 1 | 0.001163 | 0.001163 | 0.001163 | dB | lna extracted, rest schematic | 1 |
| spike_after_stimulus | -1 to 1 | 0.0005716 | 0.001163 | 0.002783 | dB | lna extracted, rest schematic | 3 |
| lna_phase_margin | >= 60 | 70.79 | 71.32 | 74.03 | deg | lna extracted, rest schematic | 3 |
| buffer_phase_margin | >= 60 | 83.64 | 84.02 | 84.02 | deg | lna extracted, rest schematic | 3 |
| model_lower_corner | <= 20 | 0.6215 | 0.9282 | 0.9282 | % | model against transistors | 3 |
| sequencer_bench | <= 0 | 0 | 0 | 0 |  | RTL in Icarus | 1 |
| sequencer_reset | <= 0 | 0 | 0 | 0 |  | RTL in Icarus | 1 |
| flow_routed | <= 0 | 0 | 0 | 0 |  | routed sequencer | 1 |
| flow_setup_slack | >= 0 | 7997 | 7997 | 7997 | ns | routed sequencer | 1 |
| flow_hold_slack | >= 0 | 0.1011 | 0.1011 | 0.1011 | ns | routed sequencer | 1 |
| trim_monotonic | <= 0 | 0 | 0 | 0 |  | lna extracted, rest schematic | 3 |
| drift_after_restore | <= 200 | 16.91 | 25.21 | 33.76 | uV | lna extracted, rest schematic | 3 |
| channel_residual | <= 200 | 0.9696 | 25.7 | 75.52 | uV | lna extracted, rest schematic | 24 |
| train_recovery | <= 200 | 20.25 | 30.17 | 72.36 | uV | lna extracted, rest schematic | 3 |
| adc_sampling | <= 20 | 0.4752 | 0.9315 | 2.308 | uV | lna extracted, rest schematic | 3 |
| upper_corner | 6400 to 8600 | 7244 | 7567 | 7612 | Hz | lna extracted, rest schematic | 3 |
| drift_offset_plus | <= 200 | 16.92 | 25.32 | 33.79 | uV | lna extracted, rest schematic | 3 |
| drift_offset_minus | <= 200 | 16.86 | 25.18 | 33.73 | uV | lna extracted, rest schematic | 3 |
| wake_vpr | <= 6 | 0.009072 | 0.02142 | 0.02142 | mV | lna extracted, rest schematic | 3 |
| reference_startup | <= 10 | 4.066 | 4.508 | 4.508 | ms | lna extracted, rest schematic | 3 |
| wake_after_sleep | <= 200 | 7.848 | 7.848 | 42.1 | uV | lna extracted, rest schematic | 3 |
| wake_vpr_after_sleep | <= 6 | 0.008223 | 0.03298 | 0.03298 | mV | lna extracted, rest schematic | 3 |
| recovery_spike | -1 to 1 | -0.001309 | -0.0001371 | 8.587e-05 | dB | lna extracted, rest schematic | 24 |
| recovery_during_wake | <= 200 | 0.04111 | 0.04111 | 0.04111 | uV | lna extracted, rest schematic | 1 |
| model_trimmed_corner | 0.5 to 2 | 0.9906 | 1.012 | 1.012 | Hz | model | 3 |
<!-- end of generated table -->

## Supply rejection

The table gives the rejection of a ripple on vdd at out and referred to elec (out over vdd divided by out over elec) at each corner, with ref held by its own source as a system reference holds it (psrr bench, .ac, sign-off run).

<!-- supply rejection, generated by scripts/datasheet.py -->
<!-- end of supply rejection -->

The recovery row is not from that run yet. It comes from `signoff sim` runs of the recovery bench against the recording level, at tt and slow without mismatch and over 8 mismatch samples at fast, and the next sign-off run replaces it.

## Curves

The plots below and the characteristics table above are written by scripts/datasheet.py (`make datasheet`) from the run folders of the sign-off run.

Gain, out over elec, and phase at each corner (gain bench):

![gain](datasheet_gain.png)

Input-referred noise density, electrode excluded (noise bench, .noise):

![noise](datasheet_noise.png)

Recovery at tt (mismatch sample 1) with the sequencer in Icarus through d_cosim, the output input-referred about its recording level, with a 100 uV test spike before and 1.0 ms after the stimulus (recovery bench). Until the next sign-off run the picture comes from the recovery bench at tt without mismatch (signoff sim):

![recovery](datasheet_recovery.png)

Lower corner over the trim code at 0 C, 37 C and 70 C at each process and supply corner (trim_sweep bench, .ac):

![trim](datasheet_trim.png)

The drawn lna core (layout/lna.tcl):

![lna core](lna_layout.png)

## Figures you look up

The typical figures are at tt and the ranges span the three corners and their mismatch samples, all from the sign-off run.

| Figure | Typical | Range | Conditions |
|---|---|---|---|
| Gain, out over elec | 39.81 dB | 39.77 dB to 39.83 dB | 1 kHz, 16 mismatch samples a corner |
| Lower corner after trim | 1.028 Hz | 0.974 Hz to 1.028 Hz | 37 C, production trim (codes 8, 11 and 5 at tt, slow and fast) |
| Lower corner with the 37 C code | 1.13 Hz at 0 C, 2.21 Hz at 70 C | 0.98 Hz to 1.16 Hz, 2.00 Hz to 2.27 Hz | |
| Upper corner | 7.57 kHz | 7.24 kHz to 7.61 kHz | set by the output stage, ADC switch open |
| Input-referred noise density | 192 nV/rtHz at 100 Hz, 77 nV/rtHz at 1 kHz, 45 nV/rtHz at 10 kHz | 43 nV/rtHz to 48 nV/rtHz at 10 kHz | .noise, electrode excluded |
| Input-referred noise, 100 Hz to 10 kHz | 5.95 uVrms | 5.84 uVrms to 6.15 uVrms | .noise, electrode excluded |
| Recovery, worst from 1.0 ms to 3 ms after the second phase ends, against the recording level | 24.7 uV | 12.4 uV to 111.7 uV | whole channel with the sequencer, tt and slow without mismatch, 8 mismatch samples at fast (signoff sim, recovery bench) |
| Reset-release step of the restore | -24.0 uV | -16.5 uV to -36.5 uV | input-referred, same runs |
| Test spike change 1.0 ms after the stimulus | -0.0001 dB | -0.0013 dB to 0.0001 dB | same runs |
| Residual with blanking from sources | 25.7 uV | at most 75.5 uV | channel bench, 8 mismatch samples a corner |
| Wake, 500 us to 1 ms after pd falls | 27.8 uV | 20.2 uV to 44.8 uV | from the power-down operating point |
| Wake drift, 1 ms to 250 ms after pd falls | 27.6 uV | 18.5 uV to 41.7 uV | from the power-down operating point and after 1 s of power-down (signoff sim, wake and sleep benches) |
| Lower corner's bias after wake (vpr) | 0.021 mV off | at most 0.033 mV, also after 1 s of power-down | the DAC stays on in power-down, so the lower corner needs no settling |
| Active power | 37.1 uW | | tt, ibias included |
| Power-down current | | 3.1 nA | fast (ff, 1.98 V, 70 C) |
| ADC load | 2 pF sampling capacitor | sample error at most 2.3 uV input-referred | 30 kS/s, 2 us acquisition, capacitor returned at vdd/2 from each conversion |
| LNA and hold-buffer phase margin | 71.3 and 84.0 degrees | at least 70.8 and 83.6 degrees | worst of their reset and load states |
| Area of the drawn lna core | 26442 um2 | | 125.0 um x 211.6 um; the other blocks are not drawn yet |
| Sequencer | 161 cells, 1420 um2 of cells | die 3943 um2 | stock OpenROAD flow on sky130hd, hold slack 0.101 ns, setup slack 7997 ns |

Input-referred figures divide by the gain measured in the same run where it has a test spike, and by 89.1 otherwise. The noise of the clocked channel comes from .noise in recording, because ngspice's devices are silent in transient, so it is an estimate. The real-number model (model/fusrec.sv) agrees with the transistors' trimmed lower corner within 0.93 %, and its long runs give a worst residual of 45.1 uV over 10 s of 100 Hz stimulation with its noise source on (`make model-recording`, design notes).

## Open items

The sign-off run of this datasheet's figures ends in SIGNOFF PASS for signoff/fusrec.toml. The pending list (signoff/pending) holds two of the project's own items, and no row of the specification:

| Item | Status |
|---|---|
| r3_dac_current | The plan asked for at least 55 pA from the DAC at code 7. It gives 13.7 pA to 17.3 pA (review run), because 1 Hz needs less current with the narrow pseudo-resistor devices. Leakage into vpr is held under 1 LSB at 70 C by a compensating junction instead. |
| upper_corner_crossings | The project's own upper-corner row (6.4 kHz to 8.6 kHz) is missed at four crossings of the specification's ranges outside CI: 6.14 kHz at ss 1.62 V 70 C, 6.09 kHz at ff 1.98 V 70 C with res and cap high, 8.78 kHz at ff 1.62 V 0 C and 9.09 kHz at ss 1.62 V 0 C with res and cap low (crossings run). |

Only the lna core is drawn. The trim DAC, the sample-and-hold, the output stage and the bias are simulated from their schematics with estimated wire loads, and their layout, the macro's floorplan and its area are not done yet.
