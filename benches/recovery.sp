fusrec channel recovery with the sequencer
.include electrode.spice
.include ../circuits/fusrec.spice

* Timeline
* The sequencer leaves reset at treset with pd_req low and wakes the channel.
* The stimulator raises blank at tblank, starts its pulse 50 us later and
* drops blank 5 us after the pulse ends. The sequencer takes it from there.
* The run ends 3 ms after the stimulus, so the residual window lasts 2 ms.
* The first test spike comes 0.56 ms after the wake's reset release.
.param treset=20u tspike1=0.9m tblank=1.9m
.param tstim={tblank+50u} tend={tstim+405u} tfall={tend+5u} tspike2={tend+1m}
.param tr=5n

* Supplies and reference
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source

* Electrode, test spikes and stimulus
xelec elec tissue electrode
vspike tissue counter pwl(0 0 {tspike1} 0 {tspike1+20u} 100u {tspike1+250u} 100u {tspike1+290u} -100u
+ {tspike1+520u} -100u {tspike1+540u} 0 {tspike2} 0 {tspike2+20u} 100u {tspike2+250u} 100u
+ {tspike2+290u} -100u {tspike2+520u} -100u {tspike2+540u} 0)
xstim counter elec stimulator tstart={tstim}

* Reset, power-down request and blank through 1 kOhm
vreset reset_s 0 pwl(0 0 {treset} 0 {treset+tr} {vdd})
vpd_req pd_req_s 0 0
vblank blank_s 0 pwl(0 0 {tblank} 0 {tblank+tr} {vdd} {tfall} {vdd} {tfall+tr} 0)
rreset reset_s reset_a 1k
rpd_req pd_req_s pd_req_a 1k
rblank blank_s blank_a 1k
creset reset_a 0 5f
cpd_req pd_req_a 0 5f
cblank blank_a 0 5f

* Sequencer in Icarus
* The deck compiles the RTL into its own run folder before the transient.
* The bridge has one threshold, because a band between two would pass an
* edge as 0-X-1, which Verilog can count as two.
asample [reset_a pd_req_a blank_a] [rst_n pd_req blank] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* 100 kHz clock, rising at 5 us and every 10 us after
* The clock reaches only the RTL, so it is a digital oscillator: an analog
* clock through a bridge cut every period into about 36 time points. The
* guide, connected to nothing, puts a breakpoint on each rising edge, so no
* analog step is rejected across an event that Icarus has already run, which
* d_cosim cannot undo ("time reversal"). With 2 us steps the bench takes 76 s
* to 84 s a corner against 176 s to 200 s, and the residual moves by at most
* 0.1 uV.
vclock_control clock_control 0 1
aclock clock_control clk clock
vguide guide 0 pulse(0 1 5u 4.9u 4.9u 0.2u 10u)
rguide guide 0 1meg
.model clock d_osc(cntl_array=[0 2] freq_array=[100k 100k] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
asequencer [clk rst_n pd_req blank] [pd_bd track_bd rec_bd drive_d discharge_d rst_bd] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
adrive [pd_bd track_bd rec_bd drive_d discharge_d rst_bd] [pd_b track_b rec_b drive_s dis_s rst_b] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

* Recording operating point
* These sources lift pd_b and rst_b by vdd until trecording, so the
* transient's operating point holds the channel in its recording state and
* its first point gives the baseline. From then on the sequencer's reset state
* powers the channel down and wakes it. The baseline cannot come from a
* separate op, because d_cosim runs Icarus only once: a second analysis, with
* or without reset, stops it with "This VVP simulation has already run".
.param trecording=1u
vpd_hold pd_bh pd_b pwl(0 {vdd} {trecording} {vdd} {trecording+tr} 0)
vrst_hold rst_bh rst_b pwl(0 {vdd} {trecording} {vdd} {trecording+tr} 0)

* Inverters back to the active-high controls
.subckt control_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends control_inverter
xpd_inverter pd_bh pd_s vdd 0 control_inverter
xtrack_inverter track_b track_s vdd 0 control_inverter
xrec_inverter rec_b rec_s vdd 0 control_inverter
xrst_inverter rst_bh rst_s vdd 0 control_inverter

* Controls through 1 kOhm
rpd pd_s pd 1k
rtrack track_s track 1k
rrec rec_s rec 1k
rdrive drive_s drive 1k
rdis dis_s discharge 1k
rrst rst_s rst 1k

* Trim code of the corner
.include trim_code.spice
vt0 t0 0 {vdd*trim_bit0}
vt1 t1 0 {vdd*trim_bit1}
vt2 t2 0 {vdd*trim_bit2}
vt3 t3 0 {vdd*trim_bit3}

* Channel and ADC sampling capacitor
xdut elec counter out ibias t0 t1 t2 t3 pd track rec drive discharge rst vdd 0 fusrec
* Keep the ADC switch open, because the figures read out as a waveform. The adc
* bench holds every sample within 20 uV of that waveform.
.include adc.spice
xadc out 0 adc sampling=0

.control
echo "trim_code = $&trim_code"
shell iverilog -g2012 -o sequencer.vvp $ROOT/logic/sequencer.sv $ROOT/benches/sequencer_cosim.sv
save v(out) v(elec) v(blank_s) v(pd) v(track) v(rec) v(drive) v(discharge) v(rst) v(xdut.lout)
tran 2u 5.4m
let recording_out = v(out)[0]
print recording_out
wrdata recovery.txt v(out) v(elec) v(blank_s) v(pd) v(track) v(rec) v(drive) v(discharge) v(rst) v(xdut.lout)
.endc
.end
