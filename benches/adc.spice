* ADC sampling front end

* Sampling switch and capacitor of a 30 kS/s ADC
* The transmission gate closes for 2 us every 33.3 us. The conversion takes
* the capacitor elsewhere and returns it at vdd/2, which the reset gate from
* the bench's mid-supply source reproduces while the sampling switch is open.
* The ADC has its own supply, so that none of its current counts as the
* channel's. At the operating point, and so in .ac and .noise, the sampling
* switch is open and the reset gate closed: the 2 pF is on out only 6% of the
* time and the output stage's own load sets the upper corner.
* sampling=0 keeps that state for the whole run, with no edges, for benches
* that read out as a waveform and for the copy without the kick.
* mux=1 returns the capacitor in turn at vss, vdd/2 and vdd - 0.4 V, the levels
* that the previous channel behind a multiplexer can leave on it. Each level
* is set half a period before the acquisition that takes it.
.subckt adc in vss sampling=1 mux=0 period={1/30k} start=1u acquire=2u
vsupply supply vss {vdd}
vcommon common mux_a {(1-mux)*vdd/2}
vmux_a mux_a mux_b pulse(0 {mux*vdd/2} {start+0.5*period+(1-mux)*1k} 5n 5n {2*period} {3*period})
vmux_b mux_b vss pulse(0 {mux*(vdd/2-0.4)} {start+1.5*period+(1-mux)*1k} 5n 5n {period} {3*period})

* Gate drives through 1 kOhm with 5 ns edges
* The reset gate opens 0.5 us before each acquisition and closes 1 us after it.
* Without sampling the first edge is put off by 1000 s.
vsample sample_drive vss pulse(0 {vdd} {start+(1-sampling)*1k} 5n 5n {acquire-5n} {period})
vsample_b sample_b_drive vss pulse({vdd} 0 {start+(1-sampling)*1k} 5n 5n {acquire-5n} {period})
vreset reset_drive vss pulse({vdd} 0 {start-0.5u+(1-sampling)*1k} 5n 5n {acquire+1.5u-5n} {period})
vreset_b reset_b_drive vss pulse(0 {vdd} {start-0.5u+(1-sampling)*1k} 5n 5n {acquire+1.5u-5n} {period})
rsample sample_drive sample 1k
rsample_b sample_b_drive sample_b 1k
rreset reset_drive reset 1k
rreset_b reset_b_drive reset_b 1k

* Sampling switch
xsample_n in sample hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsample_p in sample_b hold supply sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Reset switch
xreset_n common reset hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_p common reset_b hold supply sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sampling capacitor, four 15.65 um units, top plates on hold
xcap_0 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcap_1 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcap_2 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcap_3 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
cwire_hold hold vss 20f
.ends adc
