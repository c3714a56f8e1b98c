fusrec loop stability of the LNA and the hold buffer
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
vrefac refac counter dc 0 ac {1 - probing}
xlna ain refac lout rst pd vpr vbp vbpc vbn vbnc vdd 0 lna
xout lout out vbp pd vdd 0 output_stage
.include adc.spice
xadc out 0 adc

* Input side as in the channel, with a test source on the buffer's reference
* In hold the auto-zero loop runs from buf through S_fb and C_H to top, the
* buffer's inverting input. top is driven only through that loop, so, as for
* the LNA, the loop gain is v(top) / (v(refhold) - v(top)). C_H's divider
* against the parasitics of top is part of it.
.param probing=0
vrefhold refhold counter dc 0 ac {probing}
xsh elec ain refhold track rec drive discharge vbn vdd 0 sample_hold
xelec elec counter electrode

* DC path for top in hold
* In hold top is held only through C_H, so its operating point would float.
* 1 TOhm from buf sets it as it was at the sampling instant and is invisible
* against C_H above a few Hz.
rtop_dc xsh.top xsh.buf 1e12

* Controls, recording at blanking = 0 and blanked with reset at blanking = 1
* sampled = 1 holds while the LNA still records, as in the first slot of a
* blank before SW_drive closes.
.param blanking=0 discharging=0 sampled=0
vpd pd 0 0
vrst rst 0 {vdd*blanking}
vtrack track 0 {vdd*(1 - max(blanking, sampled))}
vrec rec 0 {vdd*(1 - blanking)}
vdrive drive 0 {vdd*blanking}
vdis discharge 0 {vdd*discharging}

.control
save v(xlna.inn) v(refac) v(refhold) v(xsh.top)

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
destroy all

* Auto-zero loop in the first slot of a blank, with no load switched on
alterparam probing = 1
alterparam blanking = 0
alterparam sampled = 1
reset
ac dec 40 10 1g
let loop = v(xsh.top)/(v(refhold) - v(xsh.top))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac buffer_unloaded_crossover_hz when loop_db=0 fall=1
meas ac buffer_unloaded_phase_deg find loop_deg when loop_db=0 fall=1
let buffer_unloaded_pm_deg = 180 + buffer_unloaded_phase_deg
print buffer_unloaded_crossover_hz buffer_unloaded_pm_deg
set unloaded_pm = "$&buffer_unloaded_pm_deg"
destroy all

* Auto-zero loop driving C1 during blanking
alterparam blanking = 1
alterparam sampled = 0
reset
ac dec 40 10 1g
let loop = v(xsh.top)/(v(refhold) - v(xsh.top))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac buffer_c1_crossover_hz when loop_db=0 fall=1
meas ac buffer_c1_phase_deg find loop_deg when loop_db=0 fall=1
let buffer_c1_pm_deg = 180 + buffer_c1_phase_deg
print buffer_c1_crossover_hz buffer_c1_pm_deg
set c1_pm = "$&buffer_c1_pm_deg"
destroy all

* Auto-zero loop driving C1 and the electrode after the stimulus
alterparam discharging = 1
reset
ac dec 40 10 1g
let loop = v(xsh.top)/(v(refhold) - v(xsh.top))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac buffer_electrode_crossover_hz when loop_db=0 fall=1
meas ac buffer_electrode_phase_deg find loop_deg when loop_db=0 fall=1
let buffer_electrode_pm_deg = 180 + buffer_electrode_phase_deg
print buffer_electrode_crossover_hz buffer_electrode_pm_deg
let buffer_pm_deg = buffer_electrode_pm_deg
if $c1_pm < buffer_pm_deg
  let buffer_pm_deg = $c1_pm
end
if $unloaded_pm < buffer_pm_deg
  let buffer_pm_deg = $unloaded_pm
end
print buffer_pm_deg
.endc
.end
