fusrec gmin check at code 7, default gmin
.include ../electrode.spice
.include ../../circuits/fusrec.spice
.include ../recording.spice

* Restore the default gmin over the configuration's 1e-15
.option gmin=1e-12

.control
save v(out) v(xdut.lout) v(xdut.xlna.inn) v(xdut.vpr)

* Print the operating point of inn, lout and vpr
op
let op_inn = v(xdut.xlna.inn)
let op_lout = v(xdut.lout)
let op_lout_minus_inn_mv = 1e3*(v(xdut.lout) - v(xdut.xlna.inn))
let op_vpr = v(xdut.vpr)
print op_inn op_lout op_lout_minus_inn_mv op_vpr

* Find the lower -3 dB corner
ac dec 20 10m 1meg
meas ac gain_db find vdb(out) at=1e3
let corner_db = gain_db - 3
meas ac f_low_hz when vdb(out)=$&corner_db rise=1
.endc
.end
