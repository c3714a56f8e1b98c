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
        +-----> sample_hold --------+          PR gates <-- vpr <-- trim_dac <-- trim[3:0]
                                               bias: ibias (1 uA) --> OTA, buffers; dac reference always on

 blank, pd_req --> sequencer (100 kHz) --> pd, track, rec, drive, discharge, rst
```

| Block | Function |
|---|---|
| lna | PMOS-input folded-cascode OTA with cascoded input pair, C1 = 100 MIM units, C2 = 1 unit, pseudo-resistor of eight PMOS, PMOS reset switch; drawn in layout |
| trim_dac | 4-bit current DAC into a diode-connected replica that sets vpr, the pseudo-resistors' gate bias; stays on in power-down |
| sample_hold | auto-zeroed flip-around sample-and-hold with a telescopic-cascode hold buffer, SW_rec, SW_drive and SW_dis |
| output_stage | 7 nA PMOS source follower that sets the upper corner, and a 2 uA NMOS follower that drives the ADC |
| bias | cascode bias from ibias, cut in power-down, and a self-biased reference for the DAC |
| sequencer | SystemVerilog state machine (logic/sequencer.sv), 100 kHz |

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V | one supply for the channel and the sequencer |
| elec | analog | ref +- 0.45 V during a stimulus | electrode |
| ref | analog input | vdd/2 | bath reference, the OTA's non-inverting input |
| out | analog output | ref + 0.3 V to ref + 0.6 V at rest | drives the ADC's 2 pF sampling capacitor |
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
<!-- end of generated table -->

## Curves

Gain, out over elec, and phase at each corner (gain bench):

![gain](datasheet_gain.png)

Input-referred noise density, electrode excluded (noise bench, .noise):

![noise](datasheet_noise.png)

Recovery at tt with the sequencer in Icarus through d_cosim, the output input-referred about its level before blank (recovery bench):

![recovery](datasheet_recovery.png)

Lower corner over the trim code at 0 C, 37 C and 70 C at each process and supply corner (trim_sweep bench, .ac):

![trim](datasheet_trim.png)

The drawn lna core (layout/lna.tcl):

![lna core](lna_layout.png)

## Figures you look up

## Open items
