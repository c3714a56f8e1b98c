* fusrec trim tester fixture
* scripts/trim_bench.py includes this after the models and the cells, and
* sets the code and the stimulus with .param lines after it.
.include electrode.spice
.include ../circuits/fusrec.spice
.include adc.spice

* Code and stimulus
.param trim_code=7 previous_code=7 tcode=1m tup=201m tdown=501m step=50u
.func bit(code, n) {floor(code/2**n) - 2*floor(code/2**(n+1))}

* Supplies and reference
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source

* Tester force on elec
* A pulse of step through 1 kOhm with 10 us edges, and ac 1 for the .ac check.
vforce force counter dc 0 ac 1 pwl(0 0 {tup} 0 {tup+10u} {step} {tdown} {step} {tdown+10u} 0)
rforce force elec 1k

* Recording state through 1 kOhm
vpd pd_s 0 0
vrst rst_s 0 0
vtrack track_s 0 {vdd}
vrec rec_s 0 {vdd}
vdrive drive_s 0 0
vdis dis_s 0 0
rpd pd_s pd 1k
rrst rst_s rst 1k
rtrack track_s track 1k
rrec rec_s rec 1k
rdrive drive_s drive 1k
rdis dis_s discharge 1k

* Trim code through 1 kOhm, from the previous code to this one at tcode
vt0 t0_s 0 pwl(0 {vdd*bit(previous_code, 0)} {tcode} {vdd*bit(previous_code, 0)} {tcode+5n} {vdd*bit(trim_code, 0)})
vt1 t1_s 0 pwl(0 {vdd*bit(previous_code, 1)} {tcode} {vdd*bit(previous_code, 1)} {tcode+5n} {vdd*bit(trim_code, 1)})
vt2 t2_s 0 pwl(0 {vdd*bit(previous_code, 2)} {tcode} {vdd*bit(previous_code, 2)} {tcode+5n} {vdd*bit(trim_code, 2)})
vt3 t3_s 0 pwl(0 {vdd*bit(previous_code, 3)} {tcode} {vdd*bit(previous_code, 3)} {tcode+5n} {vdd*bit(trim_code, 3)})
rt0 t0_s t0 1k
rt1 t1_s t1 1k
rt2 t2_s t2 1k
rt3 t3_s t3 1k

* Channel and ADC sampling capacitor
* Keep the ADC switch open, because the tester reads out as a waveform. The adc
* bench holds every sample within 20 uV of that waveform.
xdut elec counter out ibias t0 t1 t2 t3 pd track rec drive discharge rst vdd 0 fusrec
xadc out 0 adc sampling=0
