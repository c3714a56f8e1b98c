* sample and hold

.subckt sample_hold elec ain ref track rec drive discharge pd vbn vdd vss

* control inverters
xtrack_invert track track_b vdd vss sample_hold_inverter
xtrack_restore track_b track_t vdd vss sample_hold_inverter
xrec_invert rec rec_b vdd vss sample_hold_inverter
xrec_restore rec_b rec_t vdd vss sample_hold_inverter
xdrive_invert drive drive_b vdd vss sample_hold_inverter
xdrive_restore drive_b drive_t vdd vss sample_hold_inverter
xdischarge_invert discharge discharge_b vdd vss sample_hold_inverter
xdischarge_restore discharge_b discharge_t vdd vss sample_hold_inverter

* non-overlap delay
* S_in and S_fb switch 20 ns to 65 ns after S_zero opens, so the sample is taken on the top plate
* before the bottom plate moves. The slow edge is the rising one of late_bs, through the PMOS.
xlate_slow track_t late_bs vdd vss sample_hold_slow_inverter
xlate_load late_bs vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xlate_restore late_bs late_t vdd vss sample_hold_inverter
xlate_invert late_t late_b vdd vss sample_hold_inverter

* S_zero enable
* S_zero opens with track, but closes only after S_in and S_fb have switched back. Closed
* together with S_fb it would short C_H, and the electrode would then recharge C_H to its
* distance from ref, 0.2 mV on the 1 nF interface for a 100 mV offset. The slow edge is the
* rising one of zero_ds. The third stage turns each dummy on only after its main device is off.
xzero_slow late_b zero_ds vdd vss sample_hold_slow_inverter
xzero_load zero_ds vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xzero_gate track_t zero_ds zero_b vdd vss sample_hold_nand
xzero_restore zero_b zero_t vdd vss sample_hold_inverter
xzero_delay zero_t zero_bd vdd vss sample_hold_inverter

* S_zero, top to buf
* Opening it is the sampling instant, so its net injection onto top is the pedestal.
* W=2 keeps the tracking time constant through S_in, C_H and buf under 1 us at slow, where
* each of the two gates peaks near 130 kOhm.
xzero_n top zero_t buf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzero_p top zero_b buf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-size dummies on top
xdummy_n top zero_bd top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_p top zero_t top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S_in, elec to bottom, closed in track
* sized as S_zero, because the two are in series while tracking
xinput_n bottom late_t elec vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput_p bottom late_b elec vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* S_fb, buf to bottom, closed in hold
* W=2 puts its pole with the top-node parasitics above 100 MHz, far beyond the loop's crossover.
xfeedback_n bottom late_b buf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeedback_p bottom late_t buf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitor, top plates on top, bottom plates on bottom
* Four 15.65 um units make 2.0 pF. The metal 3 bottom plates are on bottom, which is
* always driven, so their parasitic to the substrate stays off the sampled node.
xhold_0 top bottom sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xhold_1 top bottom sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xhold_2 top bottom sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xhold_3 top bottom sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* hold buffer tail, three vbn units
* One unit's current comes back into tail through the vcn diode, so the pair runs at 1 uA a side.
xtail_a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_b tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_c tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold buffer input pair
* W/L=20 keeps each side in weak inversion at 1 uA, so 1/gm is about 40 kOhm. The pair's gate
* capacitance is kept small because it loads top and divides the feedback through C_H.
xpair_plus plus_drain ref tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpair_minus minus_drain top tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* hold buffer cascodes
* They raise the gain to about 80 dB, so the buffer's finite gain leaves about 10 uV of the
* electrode's distance from ref on the electrode after a restore; the switches' pedestal comes on
* top of it (drift rows). They also take buf off the pair's drain, whose gate-drain capacitance
* would otherwise add a part of that distance to the sample on top.
xcascode_n_plus mirror vcn plus_drain vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_n_minus buf vcn minus_drain vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcascode_p_plus mirror vcp plus_source vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcascode_p_minus buf vcp minus_source vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hold buffer mirror load
* short for a low V_SG, which leaves the left NMOS cascode 0.2 V at slow
xload_diode plus_source mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_out minus_source mirror vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PMOS cascode bias
* The triode device over a replica of the cascode holds the load's V_SD near 0.25 V.
xvcp_triode vcp_mid vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcp_diode vcp vcp vcp_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvcp_sink vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascode bias
* A copy of the vcp leg feeds a long NMOS diode that stands on tail, so vcn follows ref
* and the pair keeps about 0.18 V of V_DS at every corner.
xvcn_triode vcn_mid vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcn_source vcn vcp vcn_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvcn_diode vcn vcn tail vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold buffer compensation
* In the first slot of a blank the auto-zero loop drives only its own parasitics and crosses over
* near 10 MHz with 41 degrees at slow, so 1.2 pF is switched onto buf while drive is low. It is
* off while buf drives C1, because there it costs the LNA's reset loop 3 degrees at slow. With
* buf 0.1 V over ref at slow both halves of the switch are weak, and the loop crosses over near
* 6 MHz, still with 95 degrees.
xcompensate_n buf drive_b compensate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcompensate_p buf drive_t compensate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcompensate compensate vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ bottom plate on vss

* SW_rec, elec to ain
* NMOS alone is 0.5 kOhm at vdd/2 at ss and 0 C with body effect. Both halves are weak between
* 0.85 V and 1.0 V there, where the gate peaks at 2.5 kOhm.
xrec_n ain rec_t elec vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xrec_p ain rec_b elec vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58

* SW_drive, buf to ain
* NMOS alone is 1.3 kOhm at vdd/2 at ss and 0 C
xdrive_n ain drive_t buf vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdrive_p ain drive_b buf vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ain tie to ref, closed while SW_rec and SW_drive are both open
* That is the wake's slots 0 to 19, with the LNA biased and in reset from slot 1. With ain open,
* C1 leaves the reset loop on inn's own capacitance, which crosses over near 2.7 MHz with no
* margin at ss 1.62 V 0 C with low passives. Tied to ref through 11 kOhm to 23 kOhm, C1 loads
* lout at low frequency and the resistance gives the phase back near crossover, so the loop
* keeps at least 75 degrees at every corner and crossing (design notes, "LNA loop in the wake").
* There 3 kOhm leaves 50 degrees and 50 kOhm 57 degrees. The two switches in series need no gate of
* their own. The resistor sits on ain, so only tie_r's junctions leak into the electrode while
* recording, and p+ 1.56 times the n+ there cancels their leakage, as in the electrode leakage
* balance below.
xtie_res ain tie_r vss sky130_fd_pr__res_high_po_0p69 l=25 $ 10.2 kOhm to 14.6 kOhm over the corners
xtie_rec_n tie_r rec_b tie_m vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ with xtie_rec_p 0.3 kOhm to 6.4 kOhm at ref
xtie_rec_p tie_r rec_t tie_m vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 1.56 times xtie_rec_n, for the leakage balance on tie_r
xtie_drive_n tie_m drive_b ref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xtie_rec_n
xtie_drive_p tie_m drive_t ref vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ as xtie_rec_p

* SW_dis, buf to elec
* sized as SW_rec
xdischarge_n elec discharge_t buf vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xdischarge_p elec discharge_b buf vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58

* electrode leakage balance
* The n+ diffusions of the switches on elec and ain leak 1.56 times as much as their p+ ones at
* every temperature, so at 70 C the channel drew 13.9 pA from the electrode and polarized it by
* 2.8 mV through its 200 MOhm. After power-up that polarization builds with the electrode's own
* 0.2 s, which the output follows. These p+ diffusions in an n-well on vdd return the difference.
xelectrode_balance elec vdd elec vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ channel off, both p+ diffusions on elec

* power-down hold of buf at ref
* pd cuts vbn, and the unbiased buffer would let buf and, through S_zero, top
* drift towards vss. At wake the buffer then lifts top back to ref, and C_H
* pushes that step onto the electrode. The sequencer holds track high in
* power-down, so S_zero ties top to the held buf and C_H keeps its tracking
* charge. The clamp sits on buf, not on top, so no extra junction leaks onto
* the sampled node in hold.
xpd_invert pd pd_b vdd vss sample_hold_inverter
xclamp_n buf pd ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds buf against leakage only, long for low leakage
xclamp_p buf pd_b ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds buf against leakage only, long for low leakage

* wire loads
cwire_elec elec vss 50f
cwire_ain ain vss 30f
cwire_buf buf vss 20f
cwire_compensate compensate vss 2f
cwire_top top vss 5f
cwire_bottom bottom vss 20f $ metal 3 plate over the substrate
cwire_mirror mirror vss 2f
cwire_tail tail vss 2f
cwire_plus_drain plus_drain vss 2f
cwire_minus_drain minus_drain vss 2f
cwire_plus_source plus_source vss 2f
cwire_minus_source minus_source vss 2f
cwire_vcp vcp vss 5f
cwire_vcn vcn vss 5f
cwire_pd_b pd_b vss 2f
cwire_tie_r tie_r vss 2f
cwire_tie_m tie_m vss 2f

.ends sample_hold

* switch driver
* Long channels, because a 0.15 um stage leaks about 50 nA at ff and 70 C,
* ten times the power-down budget over ten stages. The 10 us slots leave the
* slower edges uncritical.
.subckt sample_hold_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for low leakage
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for low leakage
.ends sample_hold_inverter

* slow switch driver
* L=4 with a 0.2 pF load sets the non-overlap delay.
.subckt sample_hold_slow_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sample_hold_slow_inverter

* switch gate
* long channels for low leakage, as the inverters
.subckt sample_hold_nand a b y vdd vss
xn_a y a stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_b stack b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_a y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_b y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sample_hold_nand
