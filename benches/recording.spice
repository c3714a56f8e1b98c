* Channel in recording

* Supplies and reference
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source

* Electrode with a test source in series
xelec elec tissue electrode
vspike tissue counter dc 0 ac 1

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

* Trim code of the corner, unless a search alters trim_code
.include trim_code.spice
vt0 t0 0 {vdd*trim_bit0}
vt1 t1 0 {vdd*trim_bit1}
vt2 t2 0 {vdd*trim_bit2}
vt3 t3 0 {vdd*trim_bit3}

* Channel and ADC sampling capacitor
xdut elec counter out ibias t0 t1 t2 t3 pd track rec drive discharge rst vdd 0 fusrec
.include adc.spice
xadc out 0 adc
