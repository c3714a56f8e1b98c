fusrec wake from power-down
.include electrode.spice
.include ../circuits/fusrec.spice

* Timeline
* asleep = 0 gives the recording operating point, asleep = 1 the run from
* power-down. As the sequencer does, rec and track fall 10 us before pd falls
* at twake, track rises again 40 us after it and samples at 180 us, drive
* takes ain to the sample at 190 us, rec reconnects at 200 us and rst falls at
* 300 us.
.param asleep=0 twake=50u tr=5n
.param tdetach={twake-10u} ttrack={twake+40u} tsample={twake+180u} tdrive={twake+190u}
.param treconnect={twake+200u} tfine={twake+1.5m}

* Supplies and reference
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source
xelec elec counter electrode

* Controls through 1 kOhm
vpd pd_s 0 pwl(0 {vdd*asleep} {twake} {vdd*asleep} {twake+tr} 0)
vrst rst_s 0 pwl(0 {vdd*asleep} {twake+300u} {vdd*asleep} {twake+300u+tr} 0)
vtrack track_s 0 pwl(0 {vdd} {tdetach} {vdd} {tdetach+tr} {vdd*(1-asleep)} {ttrack} {vdd*(1-asleep)} {ttrack+tr} {vdd}
+ {tsample} {vdd} {tsample+tr} {vdd*(1-asleep)} {treconnect} {vdd*(1-asleep)} {treconnect+tr} {vdd})
vrec rec_s 0 pwl(0 {vdd} {tdetach} {vdd} {tdetach+tr} {vdd*(1-asleep)} {treconnect} {vdd*(1-asleep)} {treconnect+tr} {vdd})
vdrive drive_s 0 pwl(0 0 {tdrive} 0 {tdrive+tr} {vdd*asleep} {treconnect} {vdd*asleep} {treconnect+tr} 0)
vdis dis_s 0 0
rpd pd_s pd 1k
rrst rst_s rst 1k
rtrack track_s track 1k
rrec rec_s rec 1k
rdrive drive_s drive 1k
rdis dis_s discharge 1k

* Step guide
* A tran has one max step. This pulse train puts a breakpoint every 4 us up to
* tfine, and ngspice restarts each gap at a tenth of it, so the steps stay
* near 2 us around the release, where 50 us steps read the wake row 9 uV off.
* The tran's 200 us max step takes over after it, 0.3 uV from a run at 50 us.
* Nothing is connected to guide. A pulse of zero width sets no breakpoints.
vguide guide 0 pulse(0 1 0 4u 4u 4u 16u {floor(tfine/16u)})
rguide guide 0 1meg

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
save v(out) v(xdut.vpr) v(xdut.lout) v(xdut.xlna.inn)
save v(xelec.interface)
save v(xdut.vpl)
op
let recording_out = v(out)
let recording_vpr = v(xdut.vpr)
let recording_vpl_lout = v(xdut.vpl) - v(xdut.lout)
print recording_vpl_lout
let op_lout_minus_inn_mv = 1e3*(v(xdut.lout) - v(xdut.xlna.inn))
print recording_out recording_vpr op_lout_minus_inn_mv
alterparam asleep=1
reset
* Run to 250.2 ms after twake for the drift window
tran 1u 250.25m 0 200u
wrdata wake.txt v(out) v(xdut.vpr)
wrdata wake_electrode.txt v(xelec.interface)
wrdata wake_vpl.txt v(xdut.vpl)-v(xdut.lout)
.endc
.end
