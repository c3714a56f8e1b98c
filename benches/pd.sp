fusrec power-down current
.include electrode.spice
.include ../circuits/fusrec.spice

* Supplies and reference
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source
xelec elec counter electrode

* Power-down state, as the sequencer leaves it
vpd pd_s 0 {vdd}
vrst rst_s 0 {vdd}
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
.include adc.spice
xadc out 0 adc

* Take the supply current from a transient, because a failed operating point
* would silently become a transient one anyway.
.control
echo "trim_code = $&trim_code"
save i(vdd) v(vdd)
tran 1u 200u
meas tran supply_a avg i(vdd) from=100u to=200u
meas tran supply_v avg v(vdd) from=100u to=200u
let current_na = -1e9*supply_a

print current_na
.endc
.end
