fusrec noise by device
.include ../electrode.spice
.include ../../circuits/fusrec.spice
.include ../recording.spice

* KLU breaks .noise, so keep the default sparse solver.
.control
op
let lout_minus_inn_mv = 1e3*(v(xdut.lout) - v(xdut.xlna.inn))
print lout_minus_inn_mv

* Measure the gain at 1 kHz
ac lin 1 1k 1k
let gain_vv = vm(out)
print gain_vv
print gain_vv > noise_gain.txt
set gain = $&gain_vv

* Integrate the noise from 100 Hz to 10 kHz
noise v(out) vspike dec 50 100 10k 1
setplot noise2
let inoise_uvrms = 1e6*inoise_total
let onoise_over_gain_uvrms = 1e6*onoise_total/$gain
print inoise_uvrms onoise_over_gain_uvrms
print all > noise_devices.txt
.endc
.end
