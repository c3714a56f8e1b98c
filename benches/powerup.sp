fusrec wake soon after power-up
.include electrode.spice
.include ../circuits/fusrec.spice

* Timeline
* ramp = 0 gives the recording operating point, ramp = 1 the run from 0 V
* with the supply rising in trise. The pins sit in the sequencer's reset
* state and rise with the supply, and pd_req is released twait after the
* ramp, so pd falls at twake and the wake follows the wake bench's sequence.
.param ramp=0 trise=100u twait=20m tr=5n
.param twake={trise+twait}
.param tdetach={twake-10u} ttrack={twake+40u} tsample={twake+180u} tdrive={twake+190u} treconnect={twake+200u}
.param tguide={twake-32u} tfine=1.5m tjudge=2
.csparam tstop={twake+tjudge+1m}

* Supplies and reference
vdd vdd 0 pwl(0 {vdd*(1-ramp)} {trise} {vdd})
vcounter counter 0 pwl(0 {vdd*(1-ramp)/2} {trise} {vdd/2})
xibias vdd ibias bias_source
xelec elec counter electrode

* Controls through 1 kOhm
* In recording (ramp = 0) pd and rst are low and track and rec high.
vpd pd_s 0 pwl(0 0 {trise} {vdd*ramp} {twake} {vdd*ramp} {twake+tr} 0)
vrst rst_s 0 pwl(0 0 {trise} {vdd*ramp} {twake+300u} {vdd*ramp} {twake+300u+tr} 0)
vtrack track_s 0 pwl(0 {vdd*(1-ramp)} {trise} {vdd} {tdetach} {vdd} {tdetach+tr} {vdd*(1-ramp)}
+ {ttrack} {vdd*(1-ramp)} {ttrack+tr} {vdd} {tsample} {vdd} {tsample+tr} {vdd*(1-ramp)}
+ {treconnect} {vdd*(1-ramp)} {treconnect+tr} {vdd})
vrec rec_s 0 pwl(0 {vdd*(1-ramp)} {trise} {vdd} {tdetach} {vdd} {tdetach+tr} {vdd*(1-ramp)}
+ {treconnect} {vdd*(1-ramp)} {treconnect+tr} {vdd})
vdrive drive_s 0 pwl(0 0 {tdrive} 0 {tdrive+tr} {vdd*ramp} {treconnect} {vdd*ramp} {treconnect+tr} 0)
vdis dis_s 0 0
rpd pd_s pd 1k
rrst rst_s rst 1k
rtrack track_s track 1k
rrec rec_s rec 1k
rdrive drive_s drive 1k
rdis dis_s discharge 1k

* Step guides
* A tran has one max step, 200 us here. These pulse trains put a breakpoint
* every 10 us through the ramp and the reference's start-up, and every 4 us
* from just before the release to tfine after it, and ngspice restarts each
* gap at a tenth of it. Nothing is connected to either guide.
vguide_start guide_start 0 pulse(0 1 0 10u 10u 10u 40u {floor(tguide/40u)})
rguide_start guide_start 0 1meg
vguide_wake guide_wake 0 pulse(0 1 {tguide} 4u 4u 4u 16u {floor(tfine/16u)+2})
rguide_wake guide_wake 0 1meg

* Trim code of the corner, rising with the supply
.include trim_code.spice
vt0 t0 0 pwl(0 {vdd*trim_bit0*(1-ramp)} {trise} {vdd*trim_bit0})
vt1 t1 0 pwl(0 {vdd*trim_bit1*(1-ramp)} {trise} {vdd*trim_bit1})
vt2 t2 0 pwl(0 {vdd*trim_bit2*(1-ramp)} {trise} {vdd*trim_bit2})
vt3 t3 0 pwl(0 {vdd*trim_bit3*(1-ramp)} {trise} {vdd*trim_bit3})

* Channel and ADC sampling capacitor
xdut elec counter out ibias t0 t1 t2 t3 pd track rec drive discharge rst vdd 0 fusrec
* Keep the ADC switch open, because the figures read out as a waveform. The adc
* bench holds every sample within 20 uV of that waveform.
.include adc.spice
xadc out 0 adc sampling=0

.control
echo "trim_code = $&trim_code"
save v(out) v(xdut.vpr) v(xdut.vpl) v(xdut.lout)
op
let recording_out = v(out)
let recording_vpr = v(xdut.vpr)
let recording_vpl_lout = v(xdut.vpl) - v(xdut.lout)
print recording_out recording_vpr recording_vpl_lout
alterparam ramp=1
reset
tran 10u $&tstop 0 200u
wrdata powerup.txt v(out) v(xdut.vpr)
wrdata powerup_vpl.txt v(xdut.vpl)-v(xdut.lout)
.endc
.end
