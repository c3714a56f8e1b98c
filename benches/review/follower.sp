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
save v(vdd) v(ref) v(lout) v(out) v(ut4) v(xout.mid) v(xout.stack7) v(xout.drain)
save @m.xout.xsource8.msky130_fd_pr__pfet_01v8[id]
dc vswing -0.3 0.35 1m

* Derive the headroom figures over the sweep
let source_vsd = v(vdd) - v(xout.mid)
let source8_vsd = v(xout.stack7) - v(xout.mid)
let follower_vsg = v(xout.mid) - v(lout)
let follower_vsd = v(xout.mid) - v(xout.drain)
let source_na = 1e9*@m.xout.xsource8.msky130_fd_pr__pfet_01v8[id]
let follower_gain = deriv(v(xout.mid))
let buffer_sink_vds = v(out)
let buffer_gain = deriv(v(out))/deriv(v(xout.mid))

* Print them at rest, with lout 0.15 V and 0.3 V up, and 0.3 V down
* The buffer's sink is tightest with lout down.
let ut4_v = v(ut4)[0]
let source_margin = source_vsd - ut4_v
print ut4_v
let buffer_sink_margin = buffer_sink_vds - ut4_v
foreach quantity source_vsd source_margin source8_vsd source_na follower_vsg follower_vsd follower_gain buffer_sink_margin buffer_gain
  meas dc rest_$quantity find $quantity at=0
  meas dc up150mv_$quantity find $quantity at=0.15
  meas dc up300mv_$quantity find $quantity at=0.3
  meas dc down300mv_$quantity find $quantity at=-0.3
end
.endc
.end
