fusrec loop stability of the LNA
.include electrode.spice

* Bias and trim as in the channel
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source
xbias ibias pd vbp vbpc vbn vbnc iref vdd 0 bias
xdac counter vpr iref vdd vdd vdd 0 vdd 0 trim_dac

* LNA with a test source on its own reference input
* inn is driven only through the feedback network, so the loop gain is
* v(inn) / (v(refac) - v(inn)).
vrefac refac counter dc 0 ac 1
xlna ain refac lout rst pd vpr vbp vbpc vbn vbnc vdd 0 lna
xout lout out vbp pd vdd 0 output_stage
cadc out 0 2p

* Input side as in the channel
xsh elec ain track rec drive discharge vbn vdd 0 sample_hold
xelec elec counter electrode

* Controls, recording at blanking = 0 and blanked with reset at blanking = 1
.param blanking=0
vpd pd 0 0
vrst rst 0 {vdd*blanking}
vtrack track 0 {vdd*(1 - blanking)}
vrec rec 0 {vdd*(1 - blanking)}
vdrive drive 0 {vdd*blanking}
vdis discharge 0 0

.control
save v(xlna.inn) v(refac)

* Recording loop
ac dec 40 10 1g
let loop = v(xlna.inn)/(v(refac) - v(xlna.inn))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac lna_crossover_hz when loop_db=0 fall=1
meas ac lna_phase_deg find loop_deg when loop_db=0 fall=1
let lna_recording_pm_deg = 180 + lna_phase_deg
print lna_crossover_hz lna_recording_pm_deg
set recording_pm = "$&lna_recording_pm_deg"
destroy all

* Reset loop during blanking
alterparam blanking = 1
reset
ac dec 40 10 1g
let loop = v(xlna.inn)/(v(refac) - v(xlna.inn))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac lna_reset_crossover_hz when loop_db=0 fall=1
meas ac lna_reset_phase_deg find loop_deg when loop_db=0 fall=1
let lna_reset_pm_deg = 180 + lna_reset_phase_deg
print lna_reset_crossover_hz lna_reset_pm_deg
let lna_pm_deg = lna_reset_pm_deg
if $recording_pm < lna_reset_pm_deg
  let lna_pm_deg = $recording_pm
end
print lna_pm_deg
.endc
.end
