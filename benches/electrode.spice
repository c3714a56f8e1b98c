* Electrode and stimulator models

* Electrode in saline
* The test signal source sits between tissue and the counter electrode, so a
* spike appears between elec and ref. Resistors are noiseless because the
* noise row excludes the electrode.
.subckt electrode elec tissue
rspread elec interface 10k noisy=0
cinterface interface tissue 1n
rleak interface tissue 200meg noisy=0
.ends electrode

* Biphasic current stimulator
* Charge-balanced 2 uA, 200 us a phase, 5 us edges. The first phase drives
* current into elec, which takes the electrode about 0.42 V above ref.
.subckt stimulator counter elec tstart=1m
istim counter elec pwl(0 0 {tstart} 0 {tstart+5u} 2u {tstart+200u} 2u
+ {tstart+205u} -2u {tstart+400u} -2u {tstart+405u} 0)
.ends stimulator

* Bias current source
* 1 uA into the ibias pin that falls to zero as the pin reaches vdd, so
* power-down can cut it.
.subckt bias_source supply pin
bsource supply pin i = 1u*min(1, max(0, v(supply, pin)/0.05))
.ends bias_source
