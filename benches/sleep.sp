fusrec wake after one second of power-down
.include electrode.spice
.include ../circuits/fusrec.spice

* Timeline
* The channel records, pd rises at tsleep with rst, and 1 s later pd falls
* and rst follows 300 us after it, as the sequencer does.
.param tsleep=50u twake={tsleep+1} tr=5n

* Supplies and reference
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source
xelec elec counter electrode

* Controls through 1 kOhm
vpd pd_s 0 pwl(0 0 {tsleep} 0 {tsleep+tr} {vdd} {twake} {vdd} {twake+tr} 0)
vrst rst_s 0 pwl(0 0 {tsleep} 0 {tsleep+tr} {vdd} {twake+300u} {vdd} {twake+300u+tr} 0)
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

* Trim code 7
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 0

* Channel and ADC sampling capacitor
xdut elec counter out ibias t0 t1 t2 t3 pd track rec drive discharge rst vdd 0 fusrec
* Keep the ADC switch open, because the figures read out as a waveform. The adc
* bench holds every sample within 20 uV of that waveform.
.include adc.spice
xadc out 0 adc sampling=0

.control
save v(out) v(xdut.vpr)
op
let recording_out = v(out)
let recording_vpr = v(xdut.vpr)
print recording_out recording_vpr
tran 10u 1.0012 0 20u
wrdata sleep.txt v(out) v(xdut.vpr)
.endc
.end
