fusrec supply rejection
.include electrode.spice
.include ../circuits/fusrec.spice
.include recording.spice

* ref comes from the counter electrode's own source, as from a system
* reference, so only the channel's supply carries the ripple.
.control
echo "trim_code = $&trim_code"
save v(out) v(elec) v(vdd)
op

* Measure out over elec with the signal source
ac dec 10 10 1meg
let signal = v(out)/v(elec)

* Measure out over vdd with the ripple on the supply alone
alter @vspike[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 10 1meg
let supply = v(out)/v(vdd)

* Print rejection at out and referred to elec
let out_db = -db(supply)
let input_db = db(ac1.signal) - db(supply)
foreach frequency 100 1k 10k 100k
  meas ac psrr_out_db_$frequency find out_db at=$frequency
  meas ac psrr_input_db_$frequency find input_db at=$frequency
end
.endc
.end
