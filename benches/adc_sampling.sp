fusrec output under the ADC's sampling kick
.include electrode.spice
.include ../circuits/fusrec.spice
.include adc.spice

* Sampling timeline
* Acquisitions at 30 kS/s start adc_start into each period and last
* adc_acquire. Only samples from adc_first on are judged: the run starts from
* the operating point with the ADC reset, and the kick's build-up on the
* corner-setting node (time constant 21 us) is over long before. Each sample
* is read as the switch starts to open, before the switch's own charge
* injection, which is the ADC's error and not the output stage's.
.param adc_period={1/30k} adc_start=1u adc_acquire=2u adc_first=0.5m

* Supplies and reference
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source
xibias_open vdd ibias_open bias_source

* Two electrodes on one signal
* A 50 uV sine at 1 kHz reaches both channels through their own electrode models.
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

* Channel loaded by the ADC, and a copy whose ADC switch never closes
xdut elec counter out ibias t0 t1 t2 t3 pd track rec drive discharge rst vdd 0 fusrec
xadc out 0 adc period={adc_period} start={adc_start} acquire={adc_acquire}
xdut_open elec_open counter out_open ibias_open t0 t1 t2 t3 pd track rec drive discharge rst vdd 0 fusrec
xadc_open out_open 0 adc sampling=0 period={adc_period} start={adc_start} acquire={adc_acquire}

.control
echo "trim_code = $&trim_code"
save v(xadc.hold) v(out) v(out_open) v(xdut.lout) v(xdut.xlna.inn)
op
let op_out = v(out)
let op_lout_minus_inn_mv = 1e3*(v(xdut.lout) - v(xdut.xlna.inn))
print op_out op_lout_minus_inn_mv
tran 0.2u 3m
wrdata adc.txt v(xadc.hold) v(out_open)
.endc
.end
