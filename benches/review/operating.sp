fusrec operating point in recording
.include ../electrode.spice
.include ../../circuits/fusrec.spice
.include ../recording.spice

* Hold code 7 at every corner, because the rows below read the dac at that code
.param trim_code=7

.control
save v(counter) v(xdut.lout) v(xdut.xlna.inn) v(xdut.vpr) @m.xdut.xdac.xreplica.msky130_fd_pr__pfet_01v8[id]
op

* Print inn, lout and vpr
let inn_v = v(xdut.xlna.inn)
let lout_v = v(xdut.lout)
let lout_minus_inn_mv = 1e3*(v(xdut.lout) - v(xdut.xlna.inn))
let vpr_v = v(xdut.vpr)
let ref_minus_vpr_v = v(counter) - v(xdut.vpr)
print inn_v lout_v lout_minus_inn_mv vpr_v ref_minus_vpr_v

* Print the DAC current into the replica at code 7
let dac_code7_pa = 1e12*abs(@m.xdut.xdac.xreplica.msky130_fd_pr__pfet_01v8[id])
print dac_code7_pa
.endc
.end
