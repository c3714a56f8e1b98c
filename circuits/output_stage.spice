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
xsource8 mid vbp stack7 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* corner-setting follower and drain bootstrap
* The follower's drain goes to vss through a second device whose gate is also on lout, so that the
* follower's V_SD stays constant. Without it the L=0.2 follower loses 3% of its gain to drain-induced
* barrier lowering; a longer follower would need too much V_SG for the current source's headroom.
xfollower drain lout mid mid sky130_fd_pr__pfet_01v8 w=400 l=0.2 ad=116 as=116 pd=800.6 ps=800.6
xbootstrap sink lout drain drain sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.6 ps=400.6

* corner capacitor, top plates on mid, bottom plates on vss
* Four 22.5 um units make 4.1 pF. With the follower's gm they set the upper corner, 7.5 kHz
* at tt, because the buffer below keeps the ADC's sampling capacitor off mid.
xcorner_0 mid vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xcorner_1 mid vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xcorner_2 mid vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xcorner_3 mid vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* buffer bias, one pmos unit into an nmos diode
xbuffer_ref ngate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit of the bias, 1 uA
xbuffer_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* buffer sink, two diode copies
* Wide for weak inversion, so that the 2 uA holds with out down to 0.15 V at ss 1.62 V 70 C.
xsink_a out ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink_b out ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* buffer follower
* The nmos sits in its own p-well in deep n-well with its body on out, because with its body on
* vss its gain would be 0.83. It shifts mid down by about 0.6 V, which leaves the sink its
* headroom, where a pmos follower would take out above vdd at slow. It recharges the ADC's
* 2 pF within about 0.6 us of each acquisition's start.
xbuffer_switch buffer_drain pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the buffer's path from vdd in power-down
xbuffer buffer_drain mid out out sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=4 for a gain of 0.995

* power-down hold of mid at vdd and of out at vss
* In power-down mid is held at vdd with the follower's path to vss open. At
* wake the follower pulls mid down fast, where the 7 nA source alone would
* take about 1 ms to lift it from vss. out is held at vss with the buffer's
* drain open, so an ADC that keeps sampling draws no charge from vdd.
xinv_pd_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage at ff 70 C
xinv_pd_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C
xhold_mid mid pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds mid against leakage only
xhold_out out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C
xsink_switch sink pd_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kOhm in series with a 7 nA path
xoff_ngate ngate pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C

* wire loads
cwire_lout lout vss 10f
cwire_mid mid vss 20f
cwire_out out vss 30f
cwire_drain drain vss 5f
cwire_sink sink vss 5f
cwire_ngate ngate vss 5f
cwire_buffer_drain buffer_drain vss 5f

.ends output_stage
