* output stage

.subckt output_stage lout out vbp pd vdd vss

* bias current source
* Eight series devices of W=2 L=20 carry about 7.3 nA at the vbp of the 1 uA W=4 L=2 unit (ratio 1/137).
* This stack tracks the unit within 1% over process and 0 to 70 C; narrower devices drift by up to 20%.
xsource1 stack1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource2 stack2 vbp stack1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource3 stack3 vbp stack2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource4 stack4 vbp stack3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource5 stack5 vbp stack4 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource6 stack6 vbp stack5 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource7 stack7 vbp stack6 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource8 out vbp stack7 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower and drain bootstrap
* The follower's drain goes to vss through a second device whose gate is also on lout, so that the
* follower's V_SD stays constant. Without it the L=0.2 follower loses 3% of its gain to drain-induced
* barrier lowering; a longer follower would need too much V_SG for the current source's headroom.
xfollower drain lout out out sky130_fd_pr__pfet_01v8 w=400 l=0.2 ad=116 as=116 pd=800.6 ps=800.6
xbootstrap sink lout drain drain sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6

* power-down hold of out at vdd
* In power-down out is held at vdd with the follower's path to vss open. At
* wake the follower pulls out down fast, where the 7 nA source alone would
* take about 700 us to lift it from vss.
xinv_pd_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage at ff 70 C
xinv_pd_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C
xhold_up out pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds out against leakage only
xsink_switch sink pd_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kOhm in series with a 7 nA path

* load capacitor, top plates on out, bottom plates on vss
* four 15.65 um units make 2.0 pF
xload_0 out vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xload_1 out vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xload_2 out vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xload_3 out vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* wire loads
cwire_lout lout vss 10f
cwire_out out vss 30f
cwire_drain drain vss 5f
cwire_sink sink vss 5f

.ends output_stage
