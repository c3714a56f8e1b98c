fusrec recovery from a stimulus during wake-up, with the sequencer
.include electrode.spice
.include ../circuits/fusrec.spice

* Timeline
* The sequencer leaves reset at treset with pd_req low, and the stimulator
* raises blank at tblank, before the wake's 30 slots have run out. A second
* channel on the same controls gets no stimulus, so the difference of the two
* outputs is what the stimulus leaves. The run ends 3 ms after the stimulus, so
* the residual window lasts 2 ms.
.param treset=20u tblank=100u
.param tstim={tblank+50u} tend={tstim+405u} tfall={tend+5u}
.param tr=5n

* Supplies and reference
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source
xibias_quiet vdd ibias_quiet bias_source

* Electrodes, one with the stimulus
xelec elec counter electrode
xelec_quiet elec_quiet counter electrode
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
* A digital oscillator with a breakpoint guide on its rising edges, as in the
* recovery bench, where the reasons are given.
vclock_control clock_control 0 1
aclock clock_control clk clock
vguide guide 0 pulse(0 1 5u 4.9u 4.9u 0.2u 10u)
rguide guide 0 1meg
.model clock d_osc(cntl_array=[0 2] freq_array=[100k 100k] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
asequencer [clk rst_n pd_req blank] [pd_bd track_bd rec_bd drive_d discharge_d rst_bd] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
adrive [pd_bd track_bd rec_bd drive_d discharge_d rst_bd] [pd_b track_b rec_b drive_s dis_s rst_b] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

* Inverters back to the active-high controls
.subckt control_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends control_inverter
xpd_inverter pd_b pd_s vdd 0 control_inverter
xtrack_inverter track_b track_s vdd 0 control_inverter
xrec_inverter rec_b rec_s vdd 0 control_inverter
xrst_inverter rst_b rst_s vdd 0 control_inverter

* Controls through 1 kOhm to each channel
rpd pd_s pd 1k
rtrack track_s track 1k
rrec rec_s rec 1k
rdrive drive_s drive 1k
rdis dis_s discharge 1k
rrst rst_s rst 1k
rpd_quiet pd_s pd_quiet 1k
rtrack_quiet track_s track_quiet 1k
rrec_quiet rec_s rec_quiet 1k
rdrive_quiet drive_s drive_quiet 1k
rdis_quiet dis_s discharge_quiet 1k
rrst_quiet rst_s rst_quiet 1k

* Trim code of the corner
.include trim_code.spice
vt0 t0 0 {vdd*trim_bit0}
vt1 t1 0 {vdd*trim_bit1}
vt2 t2 0 {vdd*trim_bit2}
vt3 t3 0 {vdd*trim_bit3}

* Channels and ADC sampling capacitors
xdut elec counter out ibias t0 t1 t2 t3 pd track rec drive discharge rst vdd 0 fusrec
xquiet elec_quiet counter out_quiet ibias_quiet t0 t1 t2 t3 pd_quiet track_quiet rec_quiet drive_quiet
+ discharge_quiet rst_quiet vdd 0 fusrec
.include adc.spice
xadc out 0 adc sampling=0
xadc_quiet out_quiet 0 adc sampling=0

.control
echo "trim_code = $&trim_code"
shell iverilog -g2012 -o sequencer.vvp $ROOT/logic/sequencer.sv $ROOT/benches/sequencer_cosim.sv
save v(out) v(out_quiet) v(elec) v(rst) v(rec)
* Run on a 2 us max step, within 0.001 uV of a run on 0.5 us steps at tt
tran 0.5u 3.56m 0 2u
wrdata recovery_wake.txt v(out) v(out_quiet)
.endc
.end
