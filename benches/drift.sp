fusrec electrode drift after one restore
.include electrode.spice
.include ../circuits/fusrec.spice

* Timeline
* As in the channel bench, but the second test spike is left out and the run
* goes on for 250 ms after the stimulus.
.param tspike1=0.5m tblank=2.5m
.param tstim={tblank+50u} tend={tstim+405u} tfall={tend+5u}
.param trestore={tfall+200u} trelease={tfall+220u}
.param tr=5n

* Step pacer
* The corners of this isolated pulse train are breakpoints every 1 us from the
* test spike to 1.5 ms after the stimulus. Against breakpoints every 0.5 us the
* peak moved by 0.004 uV at tt (signoff sim) and the run took a third less time.
* The slow drift after it runs on the 200 us maximum step of the tran line,
* which reads the peak within 0.011 uV of a 20 us step at tt and fast (signoff
* sim) in two thirds of the time. A zero pulse width sets no breakpoints in
* ngspice.
.param tpace=0.4m npace={(tend+1.5m-tpace)/4u}
vpace pace 0 pulse(0 1 {tpace} 1u 1u 1u 4u {npace})
rpace pace 0 1meg

* Supplies and reference
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source

* Electrode, half-cell offset, test spike and stimulus
* elec_offset is the electrode's DC level against ref, in series inside the
* electrode, so the restore has to return it there.
.param elec_offset=0
xelec elec tissue electrode
vhalfcell tissue halfcell dc {elec_offset}
vspike halfcell counter pwl(0 0 {tspike1} 0 {tspike1+20u} 100u {tspike1+250u} 100u {tspike1+290u} -100u
+ {tspike1+520u} -100u {tspike1+540u} 0)
xstim counter elec stimulator tstart={tstim}

* Controls through 1 kOhm
vtrack track_s 0 pwl(0 {vdd} {tblank} {vdd} {tblank+tr} 0 {trestore} 0 {trestore+tr} {vdd})
vrec rec_s 0 pwl(0 {vdd} {tblank+10u} {vdd} {tblank+10u+tr} 0 {trestore} 0 {trestore+tr} {vdd})
vdrive drive_s 0 pwl(0 0 {tblank+10u} 0 {tblank+10u+tr} {vdd} {trestore} {vdd} {trestore+tr} 0)
vdis dis_s 0 pwl(0 0 {tfall} 0 {tfall+tr} {vdd} {trestore} {vdd} {trestore+tr} 0)
vrst rst_s 0 pwl(0 0 {tblank+10u} 0 {tblank+10u+tr} {vdd} {trelease} {vdd} {trelease+tr} 0)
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
save v(out) v(elec) v(counter) v(vdd) v(xelec.interface) v(xdut.xsh.top) v(xdut.xsh.buf) v(xdut.lout) v(xdut.xlna.inn)
save v(xdut.xsh.zero_t) v(xdut.xsh.late_t)

* Print the operating point of inn and lout
op
let op_inn = v(xdut.xlna.inn)
let op_lout = v(xdut.lout)
let op_lout_minus_inn_mv = 1e3*(v(xdut.lout) - v(xdut.xlna.inn))
print op_inn op_lout op_lout_minus_inn_mv

tran 20u 253.5m 0 200u

* Copy the deck's timeline
let tblank = 2.5m
let tend = tblank + 50u + 405u
let tfall = tend + 5u
let trestore = tfall + 200u
let trelease = tfall + 220u
let tbefore = tblank - 1u
let tfirst = tend + 1m
let tlast = tend + 250m

* Measure the gain on the detrended test spike
meas tran spike_start find v(out) at=0.5m
meas tran spike_stop find v(out) at=1.1m
let spike_detrended = v(out) - spike_start - (spike_stop - spike_start)*(time - 0.5m)/0.6m
meas tran spike_pp pp spike_detrended from=0.5m to=1.1m
let gain = spike_pp/200u
let gain_db = 20*log10(gain)
print gain gain_db

* Split the electrode error of one restore
* v(elec) at the release edge carries a few tens of uV of switching transient
* through the 10 kOhm spread resistance, which moves with the time step. The
* interface capacitor's own voltage does not, so it sets the restore error.
* The buffer's offset is stored on C_H while tracking. What reaches buf in hold
* is the pedestal of the top-plate sample plus the loop's failure to return top
* to its tracked voltage.
meas tran out_before find v(out) at=$&tbefore
meas tran elec_before find v(elec) at=$&tbefore
meas tran interface_before find v(xelec.interface) at=$&tbefore
meas tran ref_before find v(counter) at=$&tbefore
meas tran top_before find v(xdut.xsh.top) at=$&tbefore
meas tran top_restore find v(xdut.xsh.top) at=$&trestore
meas tran buf_restore find v(xdut.xsh.buf) at=$&trestore
meas tran elec_release find v(elec) at=$&trelease
meas tran interface_release find v(xelec.interface) at=$&trelease
let buffer_offset_mv = 1e3*(top_before - ref_before)
let top_return_mv = 1e3*(top_restore - top_before)
let hold_error_mv = 1e3*(buf_restore - elec_before)
let pedestal_mv = hold_error_mv - top_return_mv
let elec_error_mv = 1e3*(elec_release - elec_before)
let interface_error_mv = 1e3*(interface_release - interface_before)
print buffer_offset_mv top_return_mv pedestal_mv hold_error_mv elec_error_mv interface_error_mv

* Check the order of the S/H switches
* At the sample S_zero must open before S_in and S_fb switch, and on the way
* back to track it must close only after they have, or it shorts C_H.
meas tran supply find v(vdd) at=$&tbefore
let threshold = supply/2
meas tran zero_open when v(xdut.xsh.zero_t)=$&threshold fall=1 from=$&tblank
meas tran input_open when v(xdut.xsh.late_t)=$&threshold fall=1 from=$&tblank
meas tran input_close when v(xdut.xsh.late_t)=$&threshold rise=1 from=$&trestore
meas tran zero_close when v(xdut.xsh.zero_t)=$&threshold rise=1 from=$&trestore
let sample_gap_ns = 1e9*(input_open - zero_open)
let return_gap_ns = 1e9*(zero_close - input_close)
print sample_gap_ns return_gap_ns

* Check that no switch on elec conducts during the first phase
* The interface must keep the charge of the first phase, 397.5 pC up to the
* zero crossing of the current, less about 0.05 % that the 200 MOhm leaks and
* 0.03 % that the wiring and junctions on elec take. A switch that conducts
* under the electrode's swing shows here as more lost charge.
let tstim = tblank + 50u
let tcross = tstim + 202.5u
meas tran interface_stim find v(xelec.interface) at=$&tstim
meas tran interface_cross find v(xelec.interface) at=$&tcross
meas tran elec_peak max v(elec) from=$&tstim to=$&tcross
let elec_peak_mv = 1e3*(elec_peak - ref_before)
let stimulus_charge_pct = 100*(interface_cross - interface_stim)*1n/397.5p
print elec_peak_mv stimulus_charge_pct

* Estimate the electrode discharge time constant
* The interface settles toward the held level on buf, so two points on the way
* give tau.
let tdischarge1 = tfall + 10u
let tdischarge2 = tfall + 60u
meas tran interface_discharge1 find v(xelec.interface) at=$&tdischarge1
meas tran interface_discharge2 find v(xelec.interface) at=$&tdischarge2
let discharge_ratio = (interface_discharge1 - buf_restore)/(interface_discharge2 - buf_restore)
let discharge_tau_us = 1e6*(tdischarge2 - tdischarge1)/ln(discharge_ratio)
let discharge_start_mv = 1e3*(interface_discharge1 - buf_restore)
print discharge_start_mv discharge_tau_us

* Refer the output error to the input
let error_uv = 1e6*(v(out) - out_before)/gain
let elec_drift_uv = 1e6*(v(xelec.interface) - interface_before)
meas tran residual_signed_uv find error_uv at=$&tfirst
let residual_uv = abs(residual_signed_uv)
meas tran interface_first find v(xelec.interface) at=$&tfirst
let elec_recovery_uv = 1e6*(interface_first - interface_release)
print residual_uv elec_recovery_uv

* Find the worst error from 1.0 ms to 250 ms
let window = (time ge tfirst) * (time le tlast)
let error_abs = abs(error_uv) * window
let peak_uv = vecmax(error_abs)
let peak_ms = 1e3*(vecmax((error_abs ge peak_uv) * time) - tend)
let peak_signed_uv = vecmax((error_abs ge peak_uv) * error_uv) + vecmin((error_abs ge peak_uv) * error_uv)
print peak_uv peak_signed_uv peak_ms

* Find the first time past 200 uV
let over = (error_abs gt 200) * window
if vecmax(over) > 0
  let crossing_ms = 1e3*(vecmin(over * time + (1 - over) * 1) - tend)
  let exceeds_200uv = 1
  print exceeds_200uv crossing_ms
else
  let exceeds_200uv = 0
  print exceeds_200uv
  echo "no crossing of 200 uV from 1.0 ms to 250 ms"
end

* Tabulate the error against time after the stimulus
foreach after 1m 2m 5m 10m 20m 50m 100m 150m 180m 200m 250m
  let at = tend + $after
  meas tran error_at find error_uv at=$&at
  meas tran elec_at find elec_drift_uv at=$&at
  echo "after $after s: output error $&error_at uV, electrode $&elec_at uV"
end

* Scale to the 10 mV offset of the budget
* The whole output error is scaled, the channel's own share included, so
* these are linear estimates rather than a simulation at 10 mV. A restore that
* leaves the interface exactly where it was gives nothing to scale.
if abs(interface_error_mv) > 0
  let scale = 10/abs(interface_error_mv)
  let peak_10mv_uv = peak_uv*scale
  let elec_recovery_10mv_uv = abs(elec_recovery_uv)*scale
  print scale peak_10mv_uv elec_recovery_10mv_uv
else
  echo "the restore left no interface error, so the 10 mV scaling is not defined"
end

wrdata drift.txt error_uv elec_drift_uv
.endc
.end
