fusrec restore at the 100 Hz steady level
.include electrode.spice
.include ../circuits/fusrec.spice

* Timeline
* Every 10 ms from tblank, with the blank, stimulus and restore slots of the
* channel bench. Only the first test spike is applied, for the gain. Each
* stimulus is judged from 1.0 ms after it to the next blank, and the last one
* to the run's end.
.param tspike1=0.5m tblank=2.5m period=10m
.param tstim={tblank+50u} tend={tstim+405u} tfall={tend+5u}
.param trestore={tfall+200u} trelease={tfall+220u}
.param tr=5n

* Steady electrode level
* elec_error is the electrode error of one restore, which the first run of the
* control section measures from rest. The electrode relaxes only from one
* restore to the next blank, because each restore returns it to the level
* sampled at blank. The steady level before a blank is therefore e r / (1 - r)
* with r = exp(-(period - (trestore - tblank)) / tau), and the start is set so
* that the first blank sees it. start_share = 0 starts from rest.
* The rest is not exactly vdd/2, because the channel's junction leakage into
* elec drops a few mV across the 200 MOhm at 70 C. rest_offset holds it, from
* the operating point.
.param elec_error=0 tau={200meg*1n} start_share=0 rest_offset=0
.param ratio={exp(-(period-(trestore-tblank))/tau)}
.param steady={elec_error*ratio/(1-ratio)}
.param start_level={start_share*steady*exp(tblank/tau)}
.ic v(xelec.interface)={vdd/2+rest_offset+start_level}

* Supplies and reference
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source

* Electrode, test spike and stimulus train
xelec elec tissue electrode
vspike tissue counter pwl(0 0 {tspike1} 0 {tspike1+20u} 100u {tspike1+250u} 100u {tspike1+290u} -100u
+ {tspike1+520u} -100u {tspike1+540u} 0)
istim_anodic counter elec pulse(0 2u {tstim} 5u 5u 195u {period})
istim_cathodic counter elec pulse(0 -2u {tstim+200u} 5u 5u 195u {period})

* Controls through 1 kOhm, repeated every period
vtrack track_s 0 pulse({vdd} 0 {tblank} {tr} {tr} {trestore-tblank-tr} {period})
vrec rec_s 0 pulse({vdd} 0 {tblank+10u} {tr} {tr} {trestore-tblank-10u-tr} {period})
vdrive drive_s 0 pulse(0 {vdd} {tblank+10u} {tr} {tr} {trestore-tblank-10u-tr} {period})
vdis dis_s 0 pulse(0 {vdd} {tfall} {tr} {tr} {trestore-tfall-tr} {period})
vrst rst_s 0 pulse(0 {vdd} {tblank+10u} {tr} {tr} {trelease-tblank-10u-tr} {period})
vpd pd_s 0 0
rtrack track_s track 1k
rrec rec_s rec 1k
rdrive drive_s drive 1k
rdis dis_s discharge 1k
rrst rst_s rst 1k
rpd pd_s pd 1k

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
save v(out) v(elec) v(counter) v(xelec.interface) v(xdut.lout) v(xdut.xlna.inn)

* Print the operating point of inn and lout
op
let op_inn = v(xdut.xlna.inn)
let op_lout = v(xdut.lout)
let op_lout_minus_inn_mv = 1e3*(v(xdut.lout) - v(xdut.xlna.inn))
print op_inn op_lout op_lout_minus_inn_mv

* Take the electrode's rest from the operating point
let rest_offset_mv = 1e3*(v(xelec.interface) - v(counter))
print rest_offset_mv
let rest_offset = v(xelec.interface) - v(counter)
set rest_offset = "$&rest_offset"
destroy all
alterparam rest_offset = $rest_offset
reset

* Measure the restore error of one stimulus from rest
tran 0.5u 3.3m
let tbefore = 2.5m - 1u
let trelease = 2.5m + 455u + 225u
meas tran interface_rest find v(xelec.interface) at=$&tbefore
meas tran interface_restored find v(xelec.interface) at=$&trelease
let restore_error_mv = 1e3*(interface_restored - interface_rest)
print restore_error_mv
let restore_error = interface_restored - interface_rest
set restore_error = "$&restore_error"
destroy all

* Start the train at its steady level
alterparam elec_error = $restore_error
alterparam start_share = 1
reset
tran 0.5u 25.5m
wrdata train.txt v(out)

* Print the electrode's level and restore error at each stimulus
* benches/figures.py reads each stimulus's residual from train.txt.
let level = v(xelec.interface) - v(counter) - $rest_offset
let stimuli = 3
let index = 0
while index < stimuli
  let tblank = 2.5m + index*10m
  let trelease = tblank + 455u + 225u
  let tbefore = tblank - 1u
  meas tran level_before find level at=$&tbefore
  meas tran level_release find level at=$&trelease
  let level_mv = 1e3*level_before
  let error_mv = 1e3*(level_release - level_before)
  let number = index + 1
  echo "stimulus $&number: level before blank $&level_mv mV, restore error $&error_mv mV"
  let index = index + 1
end
let level_last_mv = level_mv
print level_last_mv
.endc
.end
