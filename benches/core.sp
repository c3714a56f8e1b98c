fusrec amplifier core gain
.include electrode.spice
.include ../circuits/bias.spice
.include ../circuits/trim_dac.spice
.include ../circuits/sample_hold.spice
.include ../circuits/output_stage.spice
.include ../circuits/fusrec.spice
.include recording.spice

* The core sees the channel around it: ain through the closed input switch
* from the electrode, bias and vpr from their own blocks, and lout loaded
* by the output stage.
.control
echo "trim_code = $&trim_code"
save v(xdut.ain) v(xdut.lout) v(xdut.xlna.inn)
op
let op_inn = v(xdut.xlna.inn)
let op_lout = v(xdut.lout)
let op_lout_minus_inn_mv = 1e3*(v(xdut.lout) - v(xdut.xlna.inn))
print op_inn op_lout op_lout_minus_inn_mv

* Measure lout over ain at 1 kHz
ac dec 10 100 10k
let core = vdb(xdut.lout) - vdb(xdut.ain)
meas ac gain_db find core at=1e3
.endc
.end
