fusrec gain and band edges
.include electrode.spice
.include ../circuits/fusrec.spice
.include recording.spice

.control
echo "trim_code = $&trim_code"
save v(out) v(elec) v(xdut.ain) v(xdut.lout) v(xdut.xlna.inn) v(xdut.vpr)
op
let op_inn = v(xdut.xlna.inn)
let op_lout = v(xdut.lout)
let op_lout_minus_inn_mv = 1e3*(v(xdut.lout) - v(xdut.xlna.inn))
let op_vpr = v(xdut.vpr)
print op_inn op_lout op_lout_minus_inn_mv op_vpr

* Measure gain, out over elec, and both -3 dB corners
ac dec 20 10m 1meg
let gain = vdb(out) - vdb(elec)
meas ac gain_db find gain at=1e3
let corner_db = gain_db - 3
meas ac f_low_hz when gain=$&corner_db rise=1
meas ac f_high_hz when gain=$&corner_db fall=1

* Keep the response for the datasheet's plot
let phase_deg = 180/pi*cph(v(out)/v(elec))
wrdata gain.txt gain phase_deg

* Split the gain at 1 kHz by stage
let input_switch = vdb(xdut.ain) - vdb(elec)
let amplifier = vdb(xdut.lout) - vdb(xdut.ain)
let follower = vdb(out) - vdb(xdut.lout)
meas ac input_switch_db find input_switch at=1e3
meas ac amplifier_db find amplifier at=1e3
meas ac follower_db find follower at=1e3
.endc
.end
