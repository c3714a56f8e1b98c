fusrec input-referred noise
.include electrode.spice
.include ../circuits/fusrec.spice
.include recording.spice

* KLU breaks .noise, so keep the default sparse solver.
.control
echo "trim_code = $&trim_code"
op
noise v(out) vspike dec 50 100 10k 1
setplot noise2
let noise_uvrms = 1e6*inoise_total
print noise_uvrms
print all > noise_devices.txt

* Keep the input-referred density for the datasheet's plot
setplot noise1
wrdata noise_density.txt inoise_spectrum
.endc
.end
