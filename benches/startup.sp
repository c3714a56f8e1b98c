fusrec power-up of the dac reference
.include electrode.spice
.include ../circuits/fusrec.spice

* Timeline
* ramp = 0 gives the operating point on a steady supply, ramp = 1 the run
* from 0 V with the supply rising in trise. pd rises with the supply, so the
* bias legs stay cut and only the reference's own start-up can bring up the
* trim dac. The run ends 20 ms after the ramp, and its steps are held to a
* hundredth of the ramp or 20 us, whichever is longer.
.param ramp=0 trise=100u
.csparam tstop={trise+20m}
.csparam tmax={max(trise/100, 20u)}

* Supplies and reference
vdd vdd 0 pwl(0 {vdd*(1-ramp)} {trise} {vdd})
vcounter counter 0 pwl(0 {vdd*(1-ramp)/2} {trise} {vdd/2})
xibias vdd ibias bias_source
xelec elec counter electrode

* Power-down state through 1 kOhm
vpd pd_s 0 pwl(0 {vdd*(1-ramp)} {trise} {vdd})
vrst rst_s 0 pwl(0 {vdd*(1-ramp)} {trise} {vdd})
vtrack track_s 0 pwl(0 {vdd*(1-ramp)} {trise} {vdd})
vrec rec_s 0 pwl(0 {vdd*(1-ramp)} {trise} {vdd})
vdrive drive_s 0 0
vdis dis_s 0 0
rpd pd_s pd 1k
rrst rst_s rst 1k
rtrack track_s track 1k
rrec rec_s rec 1k
rdrive drive_s drive 1k
rdis dis_s discharge 1k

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
save v(xdut.iref)
op
let steady_iref = v(xdut.iref)
print steady_iref
alterparam ramp=1
reset
tran 10u $&tstop 0 $&tmax
wrdata startup.txt v(xdut.iref)
.endc
.end
