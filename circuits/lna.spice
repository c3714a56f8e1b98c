* low-noise amplifier
.include ota.spice
.subckt lna ain ref lout rst pd vpr vpl vbp vbpc vbn vbnc vdd vss

* amplifier
* lout carries no compensation capacitor. With ain on the electrode in reset, C1 and the
* reset switch put a pole in the loop, and a slower OTA brings the crossover down onto it.
xota ref inn lout vbp vbpc vbn vbnc pd_b vdd vss ota

* input capacitor, 100 units, top plates on inn, bottom plates on ain
xc1_00 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_01 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_02 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_03 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_04 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_05 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_06 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_07 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_08 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_09 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_10 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_11 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_12 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_13 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_14 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_15 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_16 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_17 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_18 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_19 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_20 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_21 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_22 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_23 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_24 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_25 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_26 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_27 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_28 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_29 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_30 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_31 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_32 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_33 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_34 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_35 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_36 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_37 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_38 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_39 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_40 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_41 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_42 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_43 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_44 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_45 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_46 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_47 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_48 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_49 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_50 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_51 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_52 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_53 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_54 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_55 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_56 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_57 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_58 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_59 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_60 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_61 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_62 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_63 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_64 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_65 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_66 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_67 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_68 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_69 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_70 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_71 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_72 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_73 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_74 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_75 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_76 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_77 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_78 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_79 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_80 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_81 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_82 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_83 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_84 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_85 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_86 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_87 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_88 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_89 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_90 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_91 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_92 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_93 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_94 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_95 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_96 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_97 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_98 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_99 inn ain sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* feedback capacitor, top plate on inn, bottom plate on lout
xc2 inn lout sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* pseudo-resistor
* Two mirror-image halves in series meet at pr_mid. The half on inn has its gate on vpr, a
* replica's V_SG under ref, and its n-well on ref with the reset switch. The half on lout has its
* gate on vpl, the same V_SG under lout, and its n-well on lout. Whichever half has its source at
* its own terminal saturates, so the current is odd in lout - inn and limited to one half's
* saturation current, about 2 U_T times the small-signal conductance, at either sign.
* A field potential of a few mV saturates both halves in turn, so lout's mean settles where their
* saturation currents balance, and the halves' threshold mismatch moves it. L = 4 um quarters that
* mismatch's variance against L = 1 um, and the dac's replicas have the same L.
xpr1 inn vpr pr_mid ref sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W and L fixed by the trim dac replica
xpr2 pr_mid vpl lout lout sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xpr1

* reset driver
xinv_rst_p rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage at ff 70 C
xinv_rst_n rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C

* reset switch, n-well on ref with xpr1
* The switch is minimum and has no dummy, because every diffusion on inn adds junction
* conductance to ref, and with the OTA's offset that current sets lout off inn by tens of
* millivolts at ff and 70 C, which each reset clears and the pseudo-resistor restores slowly.
xrst inn rst_b lout ref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, release charge under 0.4 fC

* power-down clamp of lout to ref
xinv_pd_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage at ff 70 C
xinv_pd_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C
xclamp_n lout pd ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds lout against leakage only
xclamp_p lout pd_b ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds lout against leakage only

.ends
