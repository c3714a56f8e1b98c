* low-noise amplifier
.include ota.spice
.subckt lna ain ref lout rst pd vpr vbp vbpc vbn vbnc vdd vss

* amplifier
xota ref inn lout vbp vbpc vbn vbnc vdd vss ota

* input capacitor, 100 units, bottom plates on ain
xc1_00 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_01 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_02 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_03 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_04 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_05 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_06 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_07 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_08 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_09 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_10 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_11 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_12 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_13 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_14 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_15 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_16 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_17 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_18 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_19 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_20 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_21 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_22 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_23 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_24 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_25 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_26 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_27 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_28 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_29 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_30 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_31 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_32 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_33 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_34 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_35 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_36 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_37 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_38 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_39 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_40 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_41 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_42 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_43 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_44 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_45 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_46 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_47 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_48 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_49 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_50 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_51 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_52 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_53 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_54 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_55 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_56 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_57 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_58 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_59 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_60 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_61 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_62 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_63 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_64 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_65 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_66 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_67 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_68 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_69 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_70 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_71 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_72 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_73 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_74 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_75 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_76 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_77 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_78 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_79 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_80 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_81 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_82 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_83 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_84 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_85 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_86 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_87 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_88 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_89 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_90 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_91 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_92 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_93 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_94 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_95 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_96 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_97 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_98 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1_99 ain inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* feedback capacitor, bottom plate on lout
xc2 lout inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* pseudo-resistor, n-well at lout
xpr1 inn vpr pr1 lout sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W and L fixed by the trim dac replica
xpr2 pr1 vpr pr2 lout sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W and L fixed by the trim dac replica
xpr3 pr2 vpr pr3 lout sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W and L fixed by the trim dac replica
xpr4 pr3 vpr pr4 lout sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W and L fixed by the trim dac replica
xpr5 pr4 vpr pr5 lout sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W and L fixed by the trim dac replica
xpr6 pr5 vpr pr6 lout sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W and L fixed by the trim dac replica
xpr7 pr6 vpr pr7 lout sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W and L fixed by the trim dac replica
xpr8 pr7 vpr lout lout sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W and L fixed by the trim dac replica

* reset driver
xinv_rst_p rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage at ff 70 C
xinv_rst_n rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C

* reset switch, n-well at lout
* The switch is minimum and has no dummy, because every diffusion on inn adds about 2.6 pS of
* junction conductance at ff and 70 C, four times the conductance of the pseudo-resistor.
xrst inn rst_b lout lout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, release charge under 0.4 fC

* power-down clamp of lout to ref
xinv_pd_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage at ff 70 C
xinv_pd_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage at ff 70 C
xclamp_n lout pd ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds lout against leakage only
xclamp_p lout pd_b ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds lout against leakage only

* compensation
* Load lout so that the reset loop, in which ain sees only the hold buffer,
* keeps its phase margin.
xcomp lout vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ about 3.6 pF

* wire loads
cwire_ain ain vss 50f
cwire_inn inn vss 20f
cwire_lout lout vss 30f
.ends
