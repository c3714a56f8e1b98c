fusrec headroom of tails, mirrors and sinks
.include ../electrode.spice
.include ../../circuits/fusrec.spice
.include ../recording.spice

* Four thermal voltages at the run temperature
bthermal ut4 0 v = 4*1.380649e-23*(temper + 273.15)/1.602176634e-19

.control
op
let ut4_v = v(ut4)
print ut4_v

* Read the OTA
* ngspice folds the device type into a pfet's op values, so its vds, vgs and
* id read as V_SD, V_SG and a positive source current.
let ota_tail = @m.xdut.xlna.xota.xtail.msky130_fd_pr__pfet_01v8[vds]
let ota_pair_l = @m.xdut.xlna.xota.xinp.msky130_fd_pr__pfet_01v8[vds]
let ota_pair_r = @m.xdut.xlna.xota.xinn.msky130_fd_pr__pfet_01v8[vds]
let ota_casi_l = @m.xdut.xlna.xota.xcasi_l.msky130_fd_pr__pfet_01v8[vds]
let ota_casi_r = @m.xdut.xlna.xota.xcasi_r.msky130_fd_pr__pfet_01v8[vds]
let ota_sink_l = @m.xdut.xlna.xota.xsink_l.msky130_fd_pr__nfet_01v8[vds]
let ota_sink_r = @m.xdut.xlna.xota.xsink_r.msky130_fd_pr__nfet_01v8[vds]
let ota_casn_l = @m.xdut.xlna.xota.xcasn_l.msky130_fd_pr__nfet_01v8[vds]
let ota_casn_r = @m.xdut.xlna.xota.xcasn_r.msky130_fd_pr__nfet_01v8[vds]
let ota_casp_l = @m.xdut.xlna.xota.xcasp_l.msky130_fd_pr__pfet_01v8[vds]
let ota_casp_r = @m.xdut.xlna.xota.xcasp_r.msky130_fd_pr__pfet_01v8[vds]
let ota_top_l = @m.xdut.xlna.xota.xtop_l.msky130_fd_pr__pfet_01v8[vds]
let ota_top_r = @m.xdut.xlna.xota.xtop_r.msky130_fd_pr__pfet_01v8[vds]

* Read the input pair
let pair_vsg_v = @m.xdut.xlna.xota.xinp.msky130_fd_pr__pfet_01v8[vgs]
let pair_inn_vsg_v = @m.xdut.xlna.xota.xinn.msky130_fd_pr__pfet_01v8[vgs]
let pair_inp_ua = 1e6*@m.xdut.xlna.xota.xinp.msky130_fd_pr__pfet_01v8[id]
let pair_inn_ua = 1e6*@m.xdut.xlna.xota.xinn.msky130_fd_pr__pfet_01v8[id]
let ota_tail_ua = 1e6*@m.xdut.xlna.xota.xtail.msky130_fd_pr__pfet_01v8[id]
print pair_vsg_v pair_inn_vsg_v pair_inp_ua pair_inn_ua ota_tail_ua

* Read the bias generator
let bias_mirror_n = @m.xdut.xbias.xmirror_n.msky130_fd_pr__nfet_01v8[vds]
let bias_source_vbnc = @m.xdut.xbias.xsource_vbnc.msky130_fd_pr__pfet_01v8[vds]
let bias_sink_vbpc = @m.xdut.xbias.xsink_vbpc.msky130_fd_pr__nfet_01v8[vds]
let bias_iref_stack = v(vdd) - v(xdut.iref)

* Read the hold buffer
let buffer_tail_a = @m.xdut.xsh.xtail_a.msky130_fd_pr__nfet_01v8[vds]
let buffer_tail_b = @m.xdut.xsh.xtail_b.msky130_fd_pr__nfet_01v8[vds]
let buffer_load_out = @m.xdut.xsh.xload_out.msky130_fd_pr__pfet_01v8[vds]
let buffer_pair_plus_ua = 1e6*@m.xdut.xsh.xpair_plus.msky130_fd_pr__nfet_01v8[id]
let buffer_pair_minus_ua = 1e6*@m.xdut.xsh.xpair_minus.msky130_fd_pr__nfet_01v8[id]
print buffer_pair_plus_ua buffer_pair_minus_ua

* Read the output stage source
* The eight series devices act as one long device, so the whole stack needs the 4 Ut.
let output_stack = v(vdd) - v(xdut.xout.mid)
let output_source8_vsd = v(xdut.xout.stack7) - v(xdut.xout.mid)
let output_buffer_sink = v(out)
print output_source8_vsd

* Print each V_DS with its margin over 4 Ut
let worst_margin_v = 10
foreach device ota_tail ota_pair_l ota_pair_r ota_casi_l ota_casi_r ota_sink_l ota_sink_r ota_casn_l ota_casn_r ota_casp_l ota_casp_r ota_top_l ota_top_r bias_mirror_n bias_source_vbnc bias_sink_vbpc bias_iref_stack buffer_tail_a buffer_tail_b buffer_load_out output_stack output_buffer_sink
  let value = $device
  let margin = value - ut4_v
  echo vds_$device = $&value
  echo margin_$device = $&margin
  if margin < worst_margin_v
    let worst_margin_v = margin
  end
end
print worst_margin_v
.endc
.end
