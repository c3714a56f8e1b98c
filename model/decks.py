"""Block benches of the model's parameter extraction."""

# fill() puts the run's header, netlist and project paths into @HEADER@, @NETLIST@ and
# @ROOT@, and each run's numbers or control lines into the other @NAME@ fields.

SUPPLY = """\
vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
xibias vdd ibias bias_source
"""

# Static controls through 1 kOhm, set by the high_ parameters
CONTROLS = """\
.param high_pd=0 high_rst=0 high_track=1 high_rec=1 high_drive=0 high_discharge=0
vpd pd_s 0 {vdd*high_pd}
vrst rst_s 0 {vdd*high_rst}
vtrack track_s 0 {vdd*high_track}
vrec rec_s 0 {vdd*high_rec}
vdrive drive_s 0 {vdd*high_drive}
vdischarge discharge_s 0 {vdd*high_discharge}
rpd pd_s pd 1k
rrst rst_s rst 1k
rtrack track_s track 1k
rrec rec_s rec 1k
rdrive drive_s drive 1k
rdischarge discharge_s discharge 1k
"""

TRIM = """\
.param trim_code=7
vt0 t0_s 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vt1 t1_s 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vt2 t2_s 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vt3 t3_s 0 {vdd*floor(trim_code/8)}
rt0 t0_s t0 1k
rt1 t1_s t1 1k
rt2 t2_s t2 1k
rt3 t3_s t3 1k
"""

INCLUDES = """\
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/electrode.spice
.include @ROOT@/benches/adc.spice
"""

# The recording setup of the benches, which brings its own ADC
RECORDING = """\
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/electrode.spice
.include @ROOT@/circuits/fusrec.spice
.include @ROOT@/benches/recording.spice
"""

MIM_UNIT = """\
model extraction: one MIM unit of the lna
.include @HEADER@
vsource top 0 dc 0 ac 1
xunit top 0 sky130_fd_pr__cap_mim_m3_1 w=@WIDTH@ l=@LENGTH@
.control
ac lin 1 1k 1k
let unit_f = -imag(i(vsource))/(2*pi*1e3)
print unit_f
.endc
.end
"""

# The dac drives vpr and vpl into the lna's pseudo-resistor gates, as in the
# channel. vsense carries the current of the replica on ref. One dc sweep of vcode steps the
# 16 codes, each from the last one's operating point.
DAC = ("model extraction: trim dac per code\n" + INCLUDES + SUPPLY + CONTROLS + """\
vcode code 0 dc 0
bt0 t0_s 0 v = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
bt1 t1_s 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bt2 t2_s 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bt3 t3_s 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
rt0 t0_s t0 1k
rt1 t1_s t1 1k
rt2 t2_s t2 1k
rt3 t3_s t3 1k
vsense ref ref_dac 0
xbias ibias pd vbp vbpc vbn vbnc iref vdd 0 bias
xdac ref_dac vpr lout vpl iref t0 t1 t2 t3 pd vdd 0 trim_dac
xlna ref ref lout rst pd vpr vpl vbp vbpc vbn vbnc vdd 0 lna
xout lout out vbp pd vdd 0 output_stage
xadc out 0 adc sampling=0
.control
dc vcode 0 15 1
wrdata @DIR@/dac.txt v(vpr) i(vsense) v(t0) v(t1) v(t2) v(t3)
.endc
.end
""")

# ain is driven through the electrode's 10 kOhm and vpr from a source, which the
# replica's gate capacitance of several pF also makes an AC ground in the channel.
# vpl follows lout at the same distance under it as vpr is under ref, as the
# dac's replica on lout holds it.
# lout over ain is -Y1 / (Yf + (Y1 + Yf + Yp) / A), so with Y1 = jwC1 the
# pseudo-resistor's conductance is w C1 Im(ain / lout) within 1 / A.
PSEUDO_RESISTOR = ("model extraction: pseudo-resistor conductance against vpr\n" + INCLUDES + SUPPLY + CONTROLS + """\
vvpr vpr 0 dc 0.6
evpl vpl lout vpr ref 1
vain ain_s ref dc 0 ac 1
rain ain_s ain 10k
xbias ibias pd vbp vbpc vbn vbnc iref vdd 0 bias
xlna ain ref lout rst pd vpr vpl vbp vbpc vbn vbnc vdd 0 lna
xout lout out vbp pd vdd 0 output_stage
xadc out 0 adc sampling=0
.control
@STEPS@
.endc
.end
""")

# The OTA's reference input carries the test source, so the loop gain is
# v(inn) / (v(refac) - v(inn)).
LOOP = ("model extraction: lna loop gain\n" + INCLUDES + SUPPLY + CONTROLS + TRIM + """\
vrefac ref_ac ref dc 0 ac 1
vain ain_s ref dc 0
rain ain_s ain 10k
xbias ibias pd vbp vbpc vbn vbnc iref vdd 0 bias
xdac ref vpr lout vpl iref t0 t1 t2 t3 pd vdd 0 trim_dac
xlna ain ref_ac lout rst pd vpr vpl vbp vbpc vbn vbnc vdd 0 lna
xout lout out vbp pd vdd 0 output_stage
xadc out 0 adc sampling=0
.control
op
ac lin 1 30 30
let loop = v(xlna.inn)/(v(ref_ac) - v(xlna.inn))
let loop_gain = mag(loop)
print loop_gain
ac lin 1 1k 1k
let loop = v(xlna.inn)/(v(ref_ac) - v(xlna.inn))
let loop_gain_1khz_db = db(loop)
let loop_phase_1khz_deg = 180/pi*cph(loop)
print loop_gain_1khz_db loop_phase_1khz_deg
.endc
.end
""")

# lout comes from a source at ref through 1 kOhm, the OTA's side of the node.
OUTPUT_STAGE = ("model extraction: output stage\n" + INCLUDES + SUPPLY + CONTROLS + """\
.param lout_start=0 lout_step=0
vlout lout_s 0 dc {vdd/2+lout_start} ac 1 pwl(0 {vdd/2+lout_start} 10u {vdd/2+lout_start} 10.005u {vdd/2+lout_start+lout_step})
rlout lout_s lout 1k
xbias ibias pd vbp vbpc vbn vbnc iref vdd 0 bias
xout lout out vbp pd vdd 0 output_stage
xadc out 0 adc sampling=0
.control
op
let out_level_v = v(out)
print out_level_v
ac dec 20 10 1meg
let gain = mag(v(out)/v(lout))
meas ac out_gain find gain at=100
let half = out_gain/sqrt(2)
meas ac out_corner_hz when gain=$&half fall=1
dc vlout @SWEEP_LOW@ @SWEEP_HIGH@ 10m
wrdata @DIR@/output_transfer.txt v(out)
alterparam lout_start=-0.1
alterparam lout_step=0.2
reset
tran 0.5u 300u
wrdata @DIR@/output_step.txt v(out)
.endc
.end
""")

# Each switch's resistance at vdd/2 from two small opposite currents. The buffer
# tracks ref through S_zero, so buf sits at ref.
SWITCHES = ("model extraction: switch on resistances\n" + INCLUDES + SUPPLY + CONTROLS + """\
.param force=0.2u elec_ohm=1
velec elec_s ref dc 0
relec elec_s elec {elec_ohm}
iforce_ain 0 ain dc 0
iforce_elec 0 elec dc 0
xbias ibias pd vbp vbpc vbn vbnc iref vdd 0 bias
xsh elec ain ref track rec drive discharge pd vbn vdd 0 sample_hold
.control
@STEPS@
.endc
.end
""")

# Hold and restore on the channel
# track falls at thold and rec, drive and rst move 10 us later, as in a blank. A
# 2 uA pulse of 100 us then lifts the electrode by about 0.2 V, as a stimulus
# phase does, and SW_dis returns it to buf, which shows the buffer's current
# limit and then its output resistance.
HOLD = ("model extraction: sample-and-hold and restore\n" + INCLUDES + """\
.include @ROOT@/circuits/fusrec.spice
.param elec_offset=0 thold=@THOLD@ tlift=@TLIFT@ tdischarge=@TDISCHARGE@ tr=5n
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source
xelec elec halfcell electrode
vhalfcell halfcell counter dc {elec_offset}
ilift counter elec pwl(0 0 {tlift} 0 {tlift+5u} 2u {tlift+100u} 2u {tlift+105u} 0)
vtrack track_s 0 pwl(0 {vdd} {thold} {vdd} {thold+tr} 0)
vrec rec_s 0 pwl(0 {vdd} {thold+10u} {vdd} {thold+10u+tr} 0)
vdrive drive_s 0 pwl(0 0 {thold+10u} 0 {thold+10u+tr} {vdd})
vrst rst_s 0 pwl(0 0 {thold+10u} 0 {thold+10u+tr} {vdd})
vdischarge discharge_s 0 pwl(0 0 {tdischarge} 0 {tdischarge+tr} {vdd})
vpd pd_s 0 0
rtrack track_s track 1k
rrec rec_s rec 1k
rdrive drive_s drive 1k
rrst rst_s rst 1k
rdischarge discharge_s discharge 1k
rpd pd_s pd 1k
@TRIM@
xdut elec counter out ibias t0 t1 t2 t3 pd track rec drive discharge rst vdd 0 fusrec
xadc out 0 adc sampling=0
.control
save v(elec) v(counter) v(xelec.interface) v(xdut.xsh.buf)
@STEPS@
.endc
.end
""")

# Wake from power-down as the sequencer does it: rec and track fall 10 us before pd falls at twake,
# track rises at 40 us and samples at 180 us, drive rises at 190 us, rec reconnects at 200 us and rst
# falls at 300 us
WAKE = ("model extraction: wake\n" + INCLUDES + """\
.include @ROOT@/circuits/fusrec.spice
.param asleep=0 twake=50u trelease={twake+300u} tr=5n
.param tdetach={twake-10u} ttrack={twake+40u} tsample={twake+180u} tdrive={twake+190u} treconnect={twake+200u}
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source
xelec elec counter electrode
vpd pd_s 0 pwl(0 {vdd*asleep} {twake} {vdd*asleep} {twake+tr} 0)
vrst rst_s 0 pwl(0 {vdd*asleep} {trelease} {vdd*asleep} {trelease+tr} 0)
vtrack track_s 0 pwl(0 {vdd} {tdetach} {vdd} {tdetach+tr} {vdd*(1-asleep)} {ttrack} {vdd*(1-asleep)} {ttrack+tr} {vdd}
+ {tsample} {vdd} {tsample+tr} {vdd*(1-asleep)} {treconnect} {vdd*(1-asleep)} {treconnect+tr} {vdd})
vrec rec_s 0 pwl(0 {vdd} {tdetach} {vdd} {tdetach+tr} {vdd*(1-asleep)} {treconnect} {vdd*(1-asleep)} {treconnect+tr} {vdd})
vdrive drive_s 0 pwl(0 0 {tdrive} 0 {tdrive+tr} {vdd*asleep} {treconnect} {vdd*asleep} {treconnect+tr} 0)
vdischarge discharge_s 0 0
rpd pd_s pd 1k
rrst rst_s rst 1k
rtrack track_s track 1k
rrec rec_s rec 1k
rdrive drive_s drive 1k
rdischarge discharge_s discharge 1k
@TRIM@
xdut elec counter out ibias t0 t1 t2 t3 pd track rec drive discharge rst vdd 0 fusrec
xadc out 0 adc sampling=0
.control
save v(out)
op
let recording_out = v(out)
print recording_out
alterparam asleep=1
reset
tran 0.5u 700u
wrdata @DIR@/wake.txt v(out)
.endc
.end
""")

# Input-referred noise from 100 Hz to 10 kHz, as in the noise bench, on the default solver
# because KLU breaks .noise
NOISE = ("model extraction: input-referred noise\n" + RECORDING + """\
.control
op
noise v(out) vspike dec 50 @NOISE_LOW@ @NOISE_HIGH@ 1
setplot noise2
let noise_vrms = inoise_total
print noise_vrms
.endc
.end
""")

# Lower corner of the transistors at one code, measured as in the trim bench
CHANNEL = ("model extraction: channel lower corner on transistors\n" + RECORDING + """\
.control
save v(out)
alterparam trim_code = @CODE@
reset
ac dec 40 10m 2k
meas ac mid_db find vdb(out) at=1e3
let corner_db = mid_db - 3
meas ac transistor_f_low_hz when vdb(out)=$&corner_db rise=1
.endc
.end
""")


def fill(deck, fields):
    """Put each @NAME@ field's text into a deck and refuse one left unfilled."""
    for name, text in fields.items():
        deck = deck.replace(f"@{name}@", str(text))
    if "@" in deck:
        left = deck[deck.index("@"):].split("\n", 1)[0]
        raise ValueError(f"deck field left unfilled: {left}")
    return deck
