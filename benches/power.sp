fusrec active power in recording
.include electrode.spice
.include ../circuits/fusrec.spice
.include recording.spice

* Take the supply current from a transient, because a failed operating point
* would silently become a transient one anyway.
.control
echo "trim_code = $&trim_code"
save i(vdd) v(vdd)
tran 1u 200u
meas tran supply_a avg i(vdd) from=100u to=200u
meas tran supply_v avg v(vdd) from=100u to=200u
let active_uw = -1e6*supply_a*supply_v
let supply_ua = -1e6*supply_a
print active_uw supply_ua
.endc
.end
