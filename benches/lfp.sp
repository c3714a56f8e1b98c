fusrec field potential sine through the channel
.include electrode.spice
.include ../circuits/fusrec.spice

* Sine
* A 5 mVpp sine at 40 Hz stands for an evoked field potential. Its amplitude
* rises over the first 5 periods, so the 1 Hz high-pass starts no transient of
* lout's mean, and the run lasts 2 s, because the mean walks to its level with
* the pseudo-resistor's large-signal time constant of about 0.4 s. The figures
* judge the last 5 whole periods. With mismatch the halves' saturation currents
* differ and the walk is longer, so make lfp-mismatch sets tstop.
.param fsig=40 amplitude=2.5m cycles=5 rise=5 tstop=2
.csparam tstop={tstop}

* Supplies and reference
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source

* Electrode with the sine in series
xelec elec tissue electrode
bsine tissue counter v = {amplitude}*min(1, time*{fsig}/{rise})*sin(2*pi*{fsig}*time)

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
* Keep the ADC switch open, because the figures read out as a waveform. The adc
* bench holds every sample within 20 uV of that waveform.
.include adc.spice
xadc out 0 adc sampling=0

.control
echo "trim_code = $&trim_code"
save v(out) v(xdut.lout) v(xdut.xlna.inn) v(xdut.vpr) v(xdut.vpl) v(counter)
op
let recording_out = v(out)
let recording_lout = v(xdut.lout)
let op_lout_minus_inn_mv = 1e3*(v(xdut.lout) - v(xdut.xlna.inn))
let op_vpr = v(xdut.vpr)
let op_vpl_minus_lout = v(xdut.vpl) - v(xdut.lout)
let op_vpr_minus_ref = v(xdut.vpr) - v(counter)
print recording_out recording_lout op_lout_minus_inn_mv op_vpr op_vpl_minus_lout op_vpr_minus_ref
tran 100u $&tstop 0 100u
wrdata lfp.txt v(out) v(xdut.lout)
.endc
.end
