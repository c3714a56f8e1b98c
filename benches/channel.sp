fusrec channel recovery, blanking from the bench
.include electrode.spice
.include ../circuits/fusrec.spice

* Timeline
* blank rises at tblank, the stimulus starts 50 us later and lasts 405 us,
* blank falls 5 us after it ends, and the sequence below follows in 10 us slots.
* The run ends 3 ms after the stimulus, so the residual window lasts 2 ms.
.param tspike1=0.5m tblank=1.5m
.param tstim={tblank+50u} tend={tstim+405u} tfall={tend+5u}
.param trestore={tfall+200u} trelease={tfall+220u} tspike2={tend+1m}
.param tr=5n

* Supplies and reference
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source

* Electrode, test spikes and stimulus
xelec elec tissue electrode
vspike tissue counter pwl(0 0 {tspike1} 0 {tspike1+20u} 100u {tspike1+250u} 100u {tspike1+290u} -100u
+ {tspike1+520u} -100u {tspike1+540u} 0 {tspike2} 0 {tspike2+20u} 100u {tspike2+250u} 100u
+ {tspike2+290u} -100u {tspike2+520u} -100u {tspike2+540u} 0)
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
save v(out) v(elec) v(xdut.lout) v(xdut.xlna.inn)
op
let op_inn = v(xdut.xlna.inn)
let op_lout = v(xdut.lout)
let op_lout_minus_inn_mv = 1e3*(v(xdut.lout) - v(xdut.xlna.inn))
print op_inn op_lout op_lout_minus_inn_mv
* Run on a 2 us max step, which moves the residual by 0.06 uV from a run on
* 0.5 us steps at tt and costs 40 % of its CPU time
tran 0.5u 4.96m 0 2u
wrdata channel.txt v(out)
.endc
.end
