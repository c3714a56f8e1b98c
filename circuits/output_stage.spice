* output stage

.subckt output_stage lout out vbp pd vdd vss

* power-down inverter
xinv_pd_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage at ff 70 C
xinv_pd_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C

* buffer bias, one pmos unit into an nmos diode
xbuffer_ref ngate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos unit of the bias, 1 uA
xbuffer_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* follower bias leg
* Eight series devices of W=2 L=20 carry about 7.3 nA at the vbp of the 1 uA W=4 L=2 unit (ratio 1/137).
* This stack tracks the unit within 1% over process and 0 to 70 C; narrower devices drift by up to 20%.
xsource1 stack1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource2 stack2 vbp stack1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource3 stack3 vbp stack2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource4 stack4 vbp stack3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource5 stack5 vbp stack4 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource6 stack6 vbp stack5 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource7 stack7 vbp stack6 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource8 weak_n vbp stack7 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weak-inversion mirrors of the leg
* The followers' source and sink copy these diodes in weak inversion, so they saturate within
* about 0.1 V of their rail. L=4 holds the copies within 10% of the leg over the corners, where
* L=1 let them drift by 15%.
xweak_ndiode weak_n weak_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xweak_copy weak_p weak_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xweak_pdiode weak_p weak_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* level-shifting followers, about 8 nA each
* up sits a pmos V_SG above lout and down an nmos V_GS below it, each follower in its own well on
* its source. Each follower's drain goes through a diode of the other type, so that every terminal
* of a follower sits where that of its device in the pair below sits, and the pair's rest current
* is set by the width ratio alone at every corner.
xup_source up weak_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xup_follower up_drain lout up up sky130_fd_pr__pfet_01v8 w=400 l=0.2 ad=116 as=116 pd=800.6 ps=800.6 $ twice the pull device
xup_diode up_drain up_drain lower lower sky130_fd_pr__nfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6 $ like the down follower, in its own p-well
xdown_sink down weak_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdown_follower down_drain lout down down sky130_fd_pr__nfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6 $ twice the push device
xdown_diode down_drain down_drain upper upper sky130_fd_pr__pfet_01v8 w=400 l=0.2 ad=116 as=116 pd=800.6 ps=800.6 $ like the up follower

* push-pull pair on mid
* The pair's gates sit one nmos and one pmos V_GS apart, so each device carries half the followers'
* current, about 4 nA at rest. Both gm set the upper corner with the corner capacitor, and the
* device that the signal turns on delivers many times that current, so the slew rate is not tied
* to the rest current.
xpush upper_push up mid mid sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6 $ half the down follower, in its own p-well
xpull lower down mid mid sky130_fd_pr__pfet_01v8 w=200 l=0.2 ad=58 as=58 pd=400.6 ps=400.6 $ half the up follower

* corner capacitor, top plates on mid, bottom plates on vss
* Four 23 um units make 4.3 pF, which with the pair's gm put the upper corner at 7.5 kHz at tt.
xcorner_0 mid vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcorner_1 mid vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcorner_2 mid vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcorner_3 mid vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* buffer sink, four diode copies
* 4 uA takes the ADC's 2 pF down from vdd - 0.4 V within about 0.3 us of a multiplexed acquisition.
xsink_a out ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink_b out ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink_c out ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink_d out ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* buffer follower
xbuffer_switch buffer_drain pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the buffer's path from vdd in power-down
* The nmos sits in its own p-well in deep n-well with its body on out, because with its body on
* vss its gain would be 0.83. It is wide for weak inversion, so that its V_GS leaves the sink its
* headroom with lout 0.25 V under ref at ss 1.62 V 0 C.
xbuffer buffer_drain mid out out sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6

* power-down paths
* In power-down every path of the followers, the pair and the buffer is open, mid and up are held
* at vdd, and down and out at vss. At wake the device that drives each held node starts fully on
* and pulls it back quickly.
xupper_switch upper pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 7.3 nA only
* The push device has a switch of its own: sharing the diode's would let held mid reach held down
* through the push device, the diode and the down follower in power-down.
xpush_switch upper_push pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nA at rest, more while slewing
xlower_switch lower pd_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nA at rest, more while slewing
xhold_mid mid pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C
xhold_up up pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C
xhold_down down pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C
xhold_out out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C
xoff_ngate ngate pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C
xoff_weak_p weak_p pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C
xoff_weak_n weak_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C

* wire loads
cwire_lout lout vss 10f
cwire_mid mid vss 20f
cwire_out out vss 30f
cwire_up up vss 10f
cwire_down down vss 10f
cwire_upper upper vss 5f
cwire_upper_push upper_push vss 5f
cwire_lower lower vss 5f
cwire_up_drain up_drain vss 5f
cwire_down_drain down_drain vss 5f
cwire_ngate ngate vss 5f
cwire_weak_p weak_p vss 5f
cwire_weak_n weak_n vss 5f
cwire_buffer_drain buffer_drain vss 5f

.ends output_stage
