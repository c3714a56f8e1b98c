fusrec output behind the ADC's multiplexer
.include electrode.spice
.include ../circuits/fusrec.spice
.include adc.spice

* Sampling timeline
* Each channel behind the 16-channel multiplexer gets 1 us of every 33.3 us,
* and the capacitor arrives at vss, vdd/2 and vdd - 0.4 V in turn. Samples
* are judged from adc_first on, after the kick's build-up on the
* corner-setting node, and each is read as the switch starts to open.
.param adc_period={1/30k} adc_start=1u adc_acquire=1u adc_first=0.5m

* Integrate by gear, because the trapezoidal rule rings on the 0.9 V steps
* at the 0.2 us time step and the ringing lands in the samples.
.options method=gear

* Supplies and reference
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source
xibias_open vdd ibias_open bias_source

* Two electrodes on one signal
vsignal tissue counter sin(0 50u 1k)
xelec elec tissue electrode
xelec_open elec_open tissue electrode

* Recording state through 1 kOhm
vpd pd_s 0 0
vrst rst_s 0 0
vtrack track_s 0 {vdd}
vrec rec_s 0 {vdd}
vdrive drive_s 0 0
vdis dis_s 0 0
rpd pd_s pd 1k
rrst rst_s rst 1k
rtrack track_s track 1k
rrec rec_s rec 1k
rdrive drive_s drive 1k
rdis dis_s discharge 1k

* Trim code of the corner
.include trim_code.spice
vt0 t0 0 {vdd*trim_bit0}
vt1 t1 0 {vdd*trim_bit1}
vt2 t2 0 {vdd*trim_bit2}
vt3 t3 0 {vdd*trim_bit3}

* Channel behind the multiplexer, and a copy whose ADC switch never closes
xdut elec counter out ibias t0 t1 t2 t3 pd track rec drive discharge rst vdd 0 fusrec
xadc out 0 adc mux=1 period={adc_period} start={adc_start} acquire={adc_acquire}
xdut_open elec_open counter out_open ibias_open t0 t1 t2 t3 pd track rec drive discharge rst vdd 0 fusrec
xadc_open out_open 0 adc sampling=0 period={adc_period} start={adc_start} acquire={adc_acquire}

.control
echo "trim_code = $&trim_code"
save v(xadc.hold) v(out) v(out_open)
op
let op_out = v(out)
print op_out
* Run to 1.5 ms for 30 judged samples, ten from each level
tran 0.2u 1.5m
wrdata adc_mux.txt v(xadc.hold) v(out_open)
.endc
.end
