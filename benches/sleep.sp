fusrec wake after one second of power-down
.include electrode.spice
.include ../circuits/fusrec.spice

* Timeline
* The channel records, pd rises at tsleep with rst, and 1 s later pd falls
* at twake with the wake's sequence from the wake bench.
.param tsleep=50u twake={tsleep+1} tr=5n
.param tdetach={twake-10u} ttrack={twake+40u} tsample={twake+180u} tdrive={twake+190u} treconnect={twake+200u}
.param tguide={twake-32u} tfine=1.5m

* Supplies and reference
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source
xelec elec counter electrode

* Controls through 1 kOhm
vpd pd_s 0 pwl(0 0 {tsleep} 0 {tsleep+tr} {vdd} {twake} {vdd} {twake+tr} 0)
vrst rst_s 0 pwl(0 0 {tsleep} 0 {tsleep+tr} {vdd} {twake+300u} {vdd} {twake+300u+tr} 0)
vtrack track_s 0 pwl(0 {vdd} {tdetach} {vdd} {tdetach+tr} 0 {ttrack} 0 {ttrack+tr} {vdd}
+ {tsample} {vdd} {tsample+tr} 0 {treconnect} 0 {treconnect+tr} {vdd})
vrec rec_s 0 pwl(0 {vdd} {tdetach} {vdd} {tdetach+tr} 0 {treconnect} 0 {treconnect+tr} {vdd})
vdrive drive_s 0 pwl(0 0 {tdrive} 0 {tdrive+tr} {vdd} {treconnect} {vdd} {treconnect+tr} 0)
vdis dis_s 0 0
rpd pd_s pd 1k
rrst rst_s rst 1k
rtrack track_s track 1k
rrec rec_s rec 1k
rdrive drive_s drive 1k
rdis dis_s discharge 1k

* Step guide
* A tran has one max step. This pulse train puts a breakpoint every 4 us from
* just before the release to tfine after it, and ngspice restarts each gap at a
* tenth of it, so the steps stay near 2 us there. The tran's 200 us max step
* holds everywhere else: nothing moves faster in power-down, and in the drift
* window it reads 0.3 uV from a run at 50 us (wake bench at fast). Nothing is
* connected to guide. A pulse of zero width sets no breakpoints.
vguide guide 0 pulse(0 1 {tguide} 4u 4u 4u 16u {floor(tfine/16u)+2})
rguide guide 0 1meg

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
save v(out) v(xdut.vpr)
save v(xelec.interface)
save v(xdut.vpl) v(xdut.lout)
op
let recording_out = v(out)
let recording_vpr = v(xdut.vpr)
let recording_vpl_lout = v(xdut.vpl) - v(xdut.lout)
print recording_vpl_lout
print recording_out recording_vpr
* Run to 250.2 ms after twake for the drift window
tran 10u 1.25025 0 200u
wrdata sleep.txt v(out) v(xdut.vpr)
wrdata sleep_electrode.txt v(xelec.interface)
wrdata sleep_vpl.txt v(xdut.vpl)-v(xdut.lout)
.endc
.end
