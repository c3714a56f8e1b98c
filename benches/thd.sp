fusrec distortion of a 1 kHz sine
.include electrode.spice
.include ../circuits/fusrec.spice

* Sine and judged periods
* The sine starts at zero phase, so the 1 Hz lower corner leaves almost
* nothing to settle, and the 7.5 kHz pole is settled well within 1 ms.
.param fsig=1k amplitude=2.5m cycles=4

* Supplies and reference
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source

* Electrode with the sine in series
xelec elec tissue electrode
vsine tissue counter sin(0 {amplitude} {fsig})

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

* Channel and ADC sampling capacitor
xdut elec counter out ibias t0 t1 t2 t3 pd track rec drive discharge rst vdd 0 fusrec
* Keep the ADC switch open, because the figures read out as a waveform.
.include adc.spice
xadc out 0 adc sampling=0

.control
echo "trim_code = $&trim_code"
save v(out) v(xdut.lout)
op
let recording_out = v(out)
let recording_lout = v(xdut.lout)
print recording_out recording_lout
* Run 1 ms to settle, then the four judged periods
tran 2u 5m
wrdata thd.txt v(out) v(xdut.lout)
.endc
.end
