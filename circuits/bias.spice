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

* dac reference, a series stack of four at about 1/100 of the pmos unit
xiref_1 iref_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of four, narrow-width Vt shift included
xiref_2 iref_2 vbp iref_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of four
xiref_3 iref_3 vbp iref_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of four
xiref_4 iref vbp iref_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of four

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
.ends
