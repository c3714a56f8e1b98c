fusrec switch resistance over node voltage
.include ../electrode.spice

* Supplies, bias and sweep
vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
xibias vdd ibias bias_source
xbias ibias 0 vbp vbpc vbn vbnc iref vdd 0 bias
vfraction fraction 0 0
enode node 0 fraction 0 {vdd}

* One instance per closed switch
* Every node around the switch sits at the swept voltage and its test side 1 mV
* above, so the open switches on the test node carry almost nothing. In hold
* the top plate of C_H is pinned too, because nothing else sets it at DC.

* S/H input switch, elec to the bottom plate of C_H
xtrack node node node vdd 0 0 0 0 vbn vdd 0 sample_hold
vtest_track xtrack.bottom node dc 1m
vbuf_track xtrack.buf node dc 0

* SW_rec, elec to ain
xrec node rec_ain node 0 vdd 0 0 0 vbn vdd 0 sample_hold
vtest_rec rec_ain node dc 1m
vbottom_rec xrec.bottom node dc 0
vbuf_rec xrec.buf node dc 0
vtop_rec xrec.top node dc 0

* SW_dis, buf to elec
xdis dis_elec node node 0 0 0 vdd 0 vbn vdd 0 sample_hold
vtest_dis dis_elec node dc 1m
vbottom_dis xdis.bottom node dc 0
vbuf_dis xdis.buf node dc 0
vtop_dis xdis.top node dc 0

* SW_drive, buf to ain
xdrive node drive_ain node 0 0 vdd 0 0 vbn vdd 0 sample_hold
vtest_drive drive_ain node dc 1m
vbottom_drive xdrive.bottom node dc 0
vbuf_drive xdrive.buf node dc 0
vtop_drive xdrive.top node dc 0

* LNA reset switch, inn to lout
* The pseudo-resistor's gates sit at vdd, so only the switch joins inn to lout.
xreset ref ref node vdd 0 vdd vdd vbp vbpc vbn vbnc vdd 0 lna
vtest_reset xreset.inn node dc 1m

.control
save v(node) i(vtest_track) i(vtest_rec) i(vtest_dis) i(vtest_drive) i(vtest_reset)
save @m.xrec.xrec_n.msky130_fd_pr__nfet_01v8[id]
save @m.xdis.xdischarge_n.msky130_fd_pr__nfet_01v8[id]
save @m.xdrive.xdrive_n.msky130_fd_pr__nfet_01v8[id]
dc vfraction 0 1 5m

* Derive each resistance
let r_track = 1m/abs(i(vtest_track))
let r_rec = 1m/abs(i(vtest_rec))
let r_dis = 1m/abs(i(vtest_dis))
let r_drive = 1m/abs(i(vtest_drive))
let r_reset = 1m/abs(i(vtest_reset))
let r_nmos_rec = 1m/abs(@m.xrec.xrec_n.msky130_fd_pr__nfet_01v8[id])
let r_nmos_dis = 1m/abs(@m.xdis.xdischarge_n.msky130_fd_pr__nfet_01v8[id])
let r_nmos_drive = 1m/abs(@m.xdrive.xdrive_n.msky130_fd_pr__nfet_01v8[id])

* Print the maximum over 0 to vdd, where it lies, and the value at vdd/2
foreach switch track rec dis drive reset
  let r = r_$switch
  let r_max = vecmax(r)
  let v_at_max = vecmax((r ge r_max)*v(node))
  echo r_max_$switch = $&r_max
  echo v_at_max_$switch = $&v_at_max
  meas dc r_mid_$switch find r_$switch at=0.5
end
foreach switch rec dis drive
  meas dc r_nmos_mid_$switch find r_nmos_$switch at=0.5
end
.endc
.end
