fusrec loop stability of the LNA and the hold buffer
.include electrode.spice

* Bias and trim as in the channel
vdd vdd 0 {vdd}
vcounter counter 0 {vdd/2}
xibias vdd ibias bias_source
xbias ibias pd vbp vbpc vbn vbnc iref vdd 0 bias
xdac counter vpr lout vpl iref t0 t1 t2 t3 pd vdd 0 trim_dac

* Trim code of the corner
.include trim_code.spice
vt0 t0 0 {vdd*trim_bit0}
vt1 t1 0 {vdd*trim_bit1}
vt2 t2 0 {vdd*trim_bit2}
vt3 t3 0 {vdd*trim_bit3}

* LNA with a test source on its own reference input
* inn is driven only through the feedback network, so the loop gain is
* v(inn) / (v(refac) - v(inn)).
vrefac refac counter dc 0 ac {1 - probing}
xlna ain refac lout rst pd vpr vpl vbp vbpc vbn vbnc vdd 0 lna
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
xsh elec ain refhold track rec drive discharge pd vbn vdd 0 sample_hold

* Electrode with its half-cell offset
.param elec_offset=0
xelec elec halfcell electrode
vhalfcell halfcell counter dc {elec_offset}

* DC path for top in hold
* In hold top is held only through C_H, so its operating point would float.
* 1 TOhm to a level elec_offset under buf sets it as it was at the sampling
* instant, with buf at the electrode's level, and is invisible against C_H
* above a few Hz.
rtop_dc xsh.top top_dc 1e12
vtop_dc top_dc xsh.buf dc {-elec_offset}

* Controls of the state under test
.param reset=0 tracking=1 recording=1 driving=0 discharging=0
vpd pd 0 0
vrst rst 0 {vdd*reset}
vtrack track 0 {vdd*tracking}
vrec rec 0 {vdd*recording}
vdrive drive 0 {vdd*driving}
vdis discharge 0 {vdd*discharging}

.control
echo "trim_code = $&trim_code"
save v(xlna.inn) v(refac) v(refhold) v(xsh.top) v(lout)

* Print the operating point of inn and lout
op
let op_inn = v(xlna.inn)
let op_lout = v(lout)
let op_lout_minus_inn_mv = 1e3*(v(lout) - v(xlna.inn))
print op_inn op_lout op_lout_minus_inn_mv
destroy all

* List the states
* LNA: recording; reset with ain on the buffer (blank); reset with ain on
* the electrode (wake, and the 20 us before each release); reset with ain on
* the buffer while it discharges the electrode. Buffer: the first slot of a
* blank, with only its own parasitics; driving C1; driving C1 and the
* electrode; tracking, closed through S_zero.
compose probe_list values 0 0 0 0 1 1 1 1
compose reset_list values 0 1 1 1 0 1 1 0
compose track_list values 1 0 1 0 0 0 0 1
compose rec_list values 1 0 1 0 1 0 0 1
compose drive_list values 0 1 0 1 0 1 1 0
compose discharge_list values 0 0 0 1 0 0 1 0
compose offset_list values -0.1 0 0.1
let worst_pm = vector(8)*0 + 360
let buffer_loop_gain_db = 1000

* Run every state with the electrode 100 mV under ref, at ref and 100 mV over
let side_index = 0
foreach side minus zero plus
  let offset = offset_list[side_index]
  let index = 0
  foreach state lna_recording lna_reset_buffer lna_reset_electrode lna_reset_discharge buffer_unloaded buffer_c1 buffer_electrode buffer_tracking
    let value = probe_list[index]
    alterparam probing = $&value
    let value = reset_list[index]
    alterparam reset = $&value
    let value = track_list[index]
    alterparam tracking = $&value
    let value = rec_list[index]
    alterparam recording = $&value
    let value = drive_list[index]
    alterparam driving = $&value
    let value = discharge_list[index]
    alterparam discharging = $&value
    alterparam elec_offset = $&offset
    reset
    ac dec 40 10 1g

    * Measure the crossover and the margin
    if probe_list[index] > 0
      let loop = v(xsh.top)/(v(refhold) - v(xsh.top))
    else
      let loop = v(xlna.inn)/(v(refac) - v(xlna.inn))
    end
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac crossover_hz when loop_db=0 fall=1
    meas ac phase_deg find loop_deg when loop_db=0 fall=1
    let pm_deg = 180 + phase_deg
    echo {$state}_{$side}_crossover_hz = $&crossover_hz
    echo {$state}_{$side}_pm_deg = $&pm_deg
    if pm_deg < worst_pm[index]
      let worst_pm[index] = pm_deg
    end

    * Keep the buffer's low-frequency loop gain in its unloaded state
    if index = 4
      meas ac loop_gain_db find loop_db at=10
      echo buffer_loop_gain_{$side}_db = $&loop_gain_db
      if loop_gain_db < buffer_loop_gain_db
        let buffer_loop_gain_db = loop_gain_db
      end
    end
    destroy all
    let index = index + 1
  end
  let side_index = side_index + 1
end

* Print the worst margin of each state over the three offsets
let index = 0
foreach state lna_recording lna_reset_buffer lna_reset_electrode lna_reset_discharge buffer_unloaded buffer_c1 buffer_electrode buffer_tracking
  let value = worst_pm[index]
  echo {$state}_pm_deg = $&value
  let index = index + 1
end

* Take the worst of each loop
let lna_pm_deg = min(worst_pm[0], min(worst_pm[1], min(worst_pm[2], worst_pm[3])))
let buffer_pm_deg = min(worst_pm[4], min(worst_pm[5], min(worst_pm[6], worst_pm[7])))
print lna_pm_deg buffer_pm_deg buffer_loop_gain_db
.endc
.end
