* bias generator
.subckt bias ibias pd vbp vbpc vbn vbnc iref vdd vss

* power-down inverter
xinv_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage at ff 70 C
xinv_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C

* ibias diode behind the power-down switch
xsw_ibias ibias pd_b vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drop at 1 uA, low leakage when open
xdiode_n vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos reference unit

* vbp leg
xmirror_n vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos unit, 1 uA
xdiode_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos reference unit

* vbnc leg
xsource_vbnc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half pmos unit, 0.5 uA
xcasn_rep vbnc vbnc vbnc_mid vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ota nmos cascode density at 0.5 uA
xsinkn_rep vbnc_mid vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ triode, sets the fold sinks near 0.3 V V_DS

* vbpc leg
xsink_vbpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half nmos unit, 0.5 uA
xcasp_rep vbpc vbpc vbpc_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ota pmos cascode density at 0.5 uA
xtopp_rep vbpc_mid vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, sets the top mirror near 0.23 V V_SD

* dac reference, not cut by pd
* The trim dac runs on in power-down from this self-biased reference, so vpr and the dac's own
* gates keep their recording levels and the lower corner needs no settling at wake. The reference
* and the dac draw about 2.5 nA.

* weak-inversion pair, 4:1
xref_diode0 ref_g ref_g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, weak inversion
xref_diode1 ref_g ref_g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, weak inversion
xref_diode2 ref_g ref_g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, weak inversion
xref_pair0 ref_n ref_g ref_x vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xref_pair1 ref_n ref_g ref_x vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xref_pair2 ref_n ref_g ref_x vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xref_pair3 ref_n ref_g ref_x vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xref_pair4 ref_n ref_g ref_x vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xref_pair5 ref_n ref_g ref_x vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xref_pair6 ref_n ref_g ref_x vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xref_pair7 ref_n ref_g ref_x vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xref_pair8 ref_n ref_g ref_x vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xref_pair9 ref_n ref_g ref_x vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xref_pair10 ref_n ref_g ref_x vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xref_pair11 ref_n ref_g ref_x vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit

* resistor string and its diode string
* The pair puts U_T ln 4 across the eight-unit string, whose W/L is twice the diode string's on the
* same gate. That holds both in moderate inversion at a level the ratios alone set, so the branch
* current, about 0.57 nA, scales with the units' specific current and not with threshold or supply.
xref_res1 ref_r1 ref_h vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_res2 ref_r2 ref_h ref_r1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_res3 ref_r3 ref_h ref_r2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_res4 ref_r4 ref_h ref_r3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_res5 ref_r5 ref_h ref_r4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_res6 ref_r6 ref_h ref_r5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_res7 ref_r7 ref_h ref_r6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_res8 ref_x ref_h ref_r7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_set1 ref_s1 ref_h vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_set2 ref_s2 ref_h ref_s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_set3 ref_s3 ref_h ref_s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_set4 ref_s4 ref_h ref_s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_set5 ref_s5 ref_h ref_s4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_set6 ref_s6 ref_h ref_s5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_set7 ref_s7 ref_h ref_s6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_set8 ref_s8 ref_h ref_s7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_set9 ref_s9 ref_h ref_s8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_set10 ref_s10 ref_h ref_s9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_set11 ref_s11 ref_h ref_s10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_set12 ref_s12 ref_h ref_s11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_set13 ref_s13 ref_h ref_s12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_set14 ref_s14 ref_h ref_s13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_set15 ref_s15 ref_h ref_s14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
xref_set16 ref_h ref_h ref_s15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit

* cascoded nmos mirror, one leg a branch
* Wide cascodes on the sinks' gate hold every sink drain near 0.13 V. Without them the legs differ
* by 3% across the supply range, which moves the current by 30%.
xref_sink_a ref_ma ref_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion
xref_casc_a ref_n ref_n ref_ma vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 160 times the sink's W/L
xref_sink_b ref_mb ref_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion
xref_casc_b ref_g ref_n ref_mb vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 160 times the sink's W/L
xref_sink_c ref_mc ref_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion
xref_casc_c ref_h ref_n ref_mc vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 160 times the sink's W/L

* output to the dac, two thirds of a branch
xref_out0 iref ref_g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xref_out1 iref ref_g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit

* start-up
* A copy of the reference's own current charges start_level, which a MIM capacitor holds to vss.
* Until the copy has lifted it near vdd, the source feeds the kick diode, and the two minimum
* devices that mirror it pull both gates of the loop low. start_level is charged only by the
* running reference, so a supply that rises without it leaves start_level behind vdd and the kick
* on, however slowly it rises. The kick fades as start_level reaches vdd, and once the reference
* runs nothing but leakage flows.
xstart_copy start_level ref_g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xstart_hold start_level vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, so the copy lifts start_level over about 0.2 ms at 0.4 nA
* Without this leakage path a loop with no current and start_level at vdd is also a DC solution,
* and the operating point at slow does not converge.
xstart_leak start_level vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off
xstart_source ref_kick start_level vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ below 1 uA at full vdd
xstart_diode ref_kick ref_kick vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so both minimum pulls copy a small share of the kick current
xstart_g ref_g ref_kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xstart_h ref_h ref_kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the string's gate is slow alone

* power-down clamps
xoff_vbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoff_vbnc vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoff_vbp vbp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xoff_vbpc vbpc pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* wire loads
cwire_vbn vbn vss 20f
cwire_vbp vbp vss 20f
cwire_vbnc vbnc vss 20f
cwire_vbpc vbpc vss 20f
cwire_iref iref vss 20f
cwire_ref_g ref_g vss 10f
cwire_ref_h ref_h vss 10f
cwire_ref_n ref_n vss 10f
cwire_ref_x ref_x vss 5f
cwire_start_level start_level vss 5f
cwire_ref_kick ref_kick vss 5f
.ends
