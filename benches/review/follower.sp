fusrec follower and its current source over the output swing
.include ../electrode.spice

* Bias and output stage in recording
vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
xibias vdd ibias bias_source
xbias ibias pd vbp vbpc vbn vbnc iref vdd 0 bias
xout lout out vbp pd vdd 0 output_stage
.include ../adc.spice
xadc out 0 adc
vpd pd 0 0

* Drive lout around its rest level at ref
vswing lout ref dc 0

* Four thermal voltages at the run temperature
bthermal ut4 0 v = 4*1.380649e-23*(temper + 273.15)/1.602176634e-19

.control
save v(vdd) v(ref) v(lout) v(out) v(ut4) v(xout.stack7) v(xout.drain)
save @m.xout.xsource8.msky130_fd_pr__pfet_01v8[id]
dc vswing -0.3 0.35 1m

* Derive the headroom figures over the sweep
let source_vsd = v(vdd) - v(out)
let source8_vsd = v(xout.stack7) - v(out)
let follower_vsg = v(out) - v(lout)
let follower_vsd = v(out) - v(xout.drain)
let source_na = 1e9*@m.xout.xsource8.msky130_fd_pr__pfet_01v8[id]
let follower_gain = deriv(v(out))

* Print them at rest and with lout 0.15 V and 0.3 V up
let ut4_v = v(ut4)[0]
let source_margin = source_vsd - ut4_v
print ut4_v
foreach quantity source_vsd source_margin source8_vsd source_na follower_vsg follower_vsd follower_gain
  meas dc rest_$quantity find $quantity at=0
  meas dc up150mv_$quantity find $quantity at=0.15
  meas dc up300mv_$quantity find $quantity at=0.3
end
.endc
.end
