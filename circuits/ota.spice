* folded-cascode ota
.subckt ota inp inn out vbp vbpc vbn vbnc pd_b vdd vss

* tail
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ eight vbp units, 8 uA

* power-down hold of tail at vdd
* With the bias cut, tail, the pair's drains and the fold nodes would float, and the
* power-down operating point then converges only through ngspice's transient fallback.
xtail_off tail pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage, off in recording

* input pair, well at the common source
xinp pair_l inp tail tail sky130_fd_pr__pfet_01v8 w=1120 l=0.18 nf=112 ad=162.4 as=165.3 pd=1152.48 ps=1173.06 $ short L for V_SG <= 0.6 V at slow, 202 um2 for 1/f
xinn pair_r inn tail tail sky130_fd_pr__pfet_01v8 w=1120 l=0.18 nf=112 ad=162.4 as=165.3 pd=1152.48 ps=1173.06 $ matches xinp

* input cascodes, gates on vss, well at the common source
* They hold the pair's drains near 0.85 V, so the short pair's output conductance no
* longer loads the fold nodes and the OTA's gain rises about sevenfold.
xcasi_l fold_l vss pair_l tail sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ V_SG near 0.9 V leaves the pair 0.45 V of V_SD at slow
xcasi_r fold_r vss pair_r tail sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ matches xcasi_l

* fold sinks
xsink_l fold_l vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ five vbn units in width, 400 um2 for 1/f
xsink_r fold_r vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches xsink_l

* nmos cascodes
xcasn_l mirror vbnc fold_l vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ moderate inversion for the highest gm*ro (about 360), twice the vbnc replica
xcasn_r out vbnc fold_r vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xcasn_l

* pmos cascode mirror load
xcasp_l mirror vbpc top_l vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the vbpc replica at 1 uA
xcasp_r out vbpc top_r vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches xcasp_l
xtop_l top_l mirror vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=8 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 192 um2 for 1/f, W/L 3 keeps the mirror node above fold_l at slow
xtop_r top_r mirror vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=8 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ matches xtop_l

.ends
