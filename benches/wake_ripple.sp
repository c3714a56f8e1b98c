fusrec LNA in reset during the wake, before ain is driven again

* Timeline
* The wake bench's sequence from power-down: rec and track fall 10 us before
* pd falls at twake, track rises again 40 us after it and samples at 180 us,
* drive takes ain to the sample at 190 us and rec reconnects at 200 us. rst
* stays high throughout. The figure is lout's peak-to-peak from slot 5 to the
* end of slot 14 of the sequencer, 40 us to 140 us after pd falls, while the
* LNA is biased, in reset, and rec and drive are both low.
.param twake=20u tr=5n
.param tdetach={twake-10u} ttrack={twake+40u} tsample={twake+180u} tdrive={twake+190u}
.param treconnect={twake+200u}

* Supplies and reference
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source
xelec elec counter electrode

* Controls through 1 kOhm
vpd pd_s 0 pwl(0 {vdd} {twake} {vdd} {twake+tr} 0)
vrst rst_s 0 {vdd}
vtrack track_s 0 pwl(0 {vdd} {tdetach} {vdd} {tdetach+tr} 0 {ttrack} 0 {ttrack+tr} {vdd}
+ {tsample} {vdd} {tsample+tr} 0)
vrec rec_s 0 pwl(0 {vdd} {tdetach} {vdd} {tdetach+tr} 0 {treconnect} 0 {treconnect+tr} {vdd})
vdrive drive_s 0 pwl(0 0 {tdrive} 0 {tdrive+tr} {vdd})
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
.include electrode.spice
.include ../circuits/fusrec.spice
xdut elec counter out ibias t0 t1 t2 t3 pd track rec drive discharge rst vdd 0 fusrec
.include adc.spice
xadc out 0 adc sampling=0

.control
echo "trim_code = $&trim_code"
save v(xdut.lout)
* Run to tend with 10 ns steps, 30 points a period of a 3 MHz ringing
tran 10n 220u 0 10n
* Window from twake + 40 us to twake + 140 us
meas tran lout_max max v(xdut.lout) from=60u to=160u
meas tran lout_min min v(xdut.lout) from=60u to=160u
let lout_ripple_mv = 1e3*(lout_max - lout_min)
print lout_ripple_mv
.endc
.end
