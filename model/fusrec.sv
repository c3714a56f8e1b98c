// fusrec channel real-number model
`timescale 1ns/1ps

module fusrec_model #(
  parameter real StepNs = 1000.0
) (
  input  real        tissue,
  input  real        stimulus,
  input  logic [3:0] trim,
  input  logic       pd, track, rec, drive, discharge, rst,
  output real        out,
  output real        elec
);

  localparam int MaxEntries = 256;
  localparam int Codes = 16;
  localparam real Pi = 3.14159265358979;
  localparam real Step = StepNs * 1e-9;

  // Parameter file entries
  string file_name;
  string entry_name [MaxEntries];
  real   entry_value [MaxEntries];
  bit    entry_used [MaxEntries];
  int    entries = 0;

  // Electrode and switches
  real series_ohm, interface_f, leak_ohm;
  real rec_ohm, drive_ohm, discharge_ohm;

  // Sample-and-hold and hold buffer
  real hold_gain, hold_offset_v, hold_droop_v_per_s, buffer_ohm, buffer_max_a;

  // Amplifier
  real c1_f, c2_f, loop_gain, loop_gain_1khz_db, loop_phase_1khz_deg, release_step_v;
  real pr_vpr [$];
  real pr_siemens [$];
  real vpr_code [Codes];

  // Output stage, power-down and noise
  real out_gain, out_corner_hz, out_level_v, out_slew_v_per_s, out_low_v, out_high_v;
  real out_pd_v, wake_dip_v;
  real noise_vrms, noise_low_hz, noise_high_hz;

  // Derived figures
  real lna_gain, corner_factor, feedback_siemens, lna_tau, lna_decay, lna_ramp;
  real out_decay, out_ramp, noise_decay, noise_step_v;
  int  noise_seed = 1;
  bit  ready = 1'b0;

  // States, relative to ref except out
  real interface_v = 0.0;
  real sample_v = 0.0;
  real hold_time = 0.0;
  real buffer_v = 0.0;
  real ain_v = 0.0;
  real input_v = 0.0;
  real lout_v = 0.0;
  real mid_v = 0.0;
  real stage_input_v = 0.0;
  real tissue_last = 0.0;
  bit  tracking = 1'b1;
  bit  in_reset = 1'b1;
  bit  asleep = 1'b1;
  bit  started = 1'b0;

  // Read one parameter, once
  function automatic real value_of(input string name);
    for (int index = 0; index < entries; index++)
      if (entry_name[index] == name) begin
        entry_used[index] = 1'b1;
        return entry_value[index];
      end
    $fatal(1, "fusrec_model: %s gives no %s", file_name, name);
    return 0.0;
  endfunction

  // Read the parameter file into entries
  task automatic read_file();
    int file, fields, line_number;
    string line, text, name, extra;
    real value;

    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "fusrec_model: no parameter file, give +params=FILE");
    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "fusrec_model: cannot open parameter file %s", file_name);

    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      text = "";
      for (int index = 0; index < line.len() && line[index] != "#"; index++)
        text = {text, line.substr(index, index)};
      name = "";
      extra = "";
      fields = $sscanf(text, "%s %f %s", name, value, extra);
      if (name == "") continue;
      if (fields != 2 || value != value || value > 1e300 || value < -1e300)
        $fatal(1, "fusrec_model: %s line %0d is garbled: %s", file_name, line_number, line);
      for (int index = 0; index < entries; index++)
        if (entry_name[index] == name)
          $fatal(1, "fusrec_model: %s gives %s twice", file_name, name);
      if (entries == MaxEntries) $fatal(1, "fusrec_model: %s has too many lines", file_name);
      entry_name[entries] = name;
      entry_value[entries] = value;
      entry_used[entries] = 1'b0;
      entries++;
    end
    $fclose(file);
    if (entries == 0) $fatal(1, "fusrec_model: %s holds no parameters", file_name);
  endtask

  // Take every parameter from the entries
  task automatic load_parameters();
    int points;

    series_ohm = value_of("electrode_series_ohm");
    interface_f = value_of("electrode_cap_f");
    leak_ohm = value_of("electrode_leak_ohm");
    rec_ohm = value_of("rec_on_ohm");
    drive_ohm = value_of("drive_on_ohm");
    discharge_ohm = value_of("discharge_on_ohm");

    hold_gain = value_of("hold_gain");
    hold_offset_v = value_of("hold_offset_v");
    hold_droop_v_per_s = value_of("hold_droop_v_per_s");
    buffer_ohm = value_of("buffer_out_ohm");
    buffer_max_a = value_of("buffer_max_a");

    c1_f = value_of("c1_f");
    c2_f = value_of("c2_f");
    loop_gain = value_of("loop_gain");
    loop_gain_1khz_db = value_of("loop_gain_1khz_db");
    loop_phase_1khz_deg = value_of("loop_phase_1khz_deg");
    release_step_v = value_of("release_step_v");

    points = int'(value_of("pr_points"));
    if (points < 2) $fatal(1, "fusrec_model: %s has fewer than two pseudo-resistor points", file_name);
    for (int index = 0; index < points; index++) begin
      pr_vpr.push_back(value_of($sformatf("pr_vpr_%0d", index)));
      pr_siemens.push_back(value_of($sformatf("pr_siemens_%0d", index)));
      if (pr_siemens[index] <= 0.0)
        $fatal(1, "fusrec_model: %s gives a conductance of zero or less at point %0d", file_name, index);
      if (index > 0 && pr_vpr[index] <= pr_vpr[index - 1])
        $fatal(1, "fusrec_model: %s lists pr_vpr out of order at point %0d", file_name, index);
    end
    for (int code = 0; code < Codes; code++)
      vpr_code[code] = value_of($sformatf("vpr_code_%0d", code));

    out_gain = value_of("out_gain");
    out_corner_hz = value_of("out_corner_hz");
    out_level_v = value_of("out_level_v");
    out_slew_v_per_s = value_of("out_slew_v_per_s");
    out_low_v = value_of("out_low_v");
    out_high_v = value_of("out_high_v");
    out_pd_v = value_of("out_pd_v");
    wake_dip_v = value_of("wake_dip_v");
    noise_vrms = value_of("noise_vrms");
    noise_low_hz = value_of("noise_low_hz");
    noise_high_hz = value_of("noise_high_hz");

    for (int index = 0; index < entries; index++)
      if (!entry_used[index])
        $fatal(1, "fusrec_model: %s gives %s, which the model does not know", file_name, entry_name[index]);
    if (c1_f <= 0.0 || c2_f <= 0.0 || interface_f <= 0.0 || out_corner_hz <= 0.0 || loop_gain <= 0.0)
      $fatal(1, "fusrec_model: %s gives a capacitance, gain or corner of zero or less", file_name);
  endtask

  // Feedback conductance at a gate bias, log-linear between the table's points
  function automatic real conductance_at(input real vpr);
    int last = pr_vpr.size() - 1;
    int low;
    real share;

    if (vpr < pr_vpr[0] || vpr > pr_vpr[last])
      $fatal(1, "fusrec_model: vpr of %.4f V is outside the pseudo-resistor table (%.4f V to %.4f V)",
             vpr, pr_vpr[0], pr_vpr[last]);
    low = 0;
    while (low < last - 1 && vpr > pr_vpr[low + 1]) low++;
    share = (vpr - pr_vpr[low]) / (pr_vpr[low + 1] - pr_vpr[low]);
    return $exp($ln(pr_siemens[low]) + share * ($ln(pr_siemens[low + 1]) - $ln(pr_siemens[low])));
  endfunction

  // Set the lower corner for the trim code
  // The feedback admittance is G + sC2(1 + 1/T), so the corner is G / (2 pi C2 (1 + 1/T)).
  task automatic set_corner();
    feedback_siemens = conductance_at(vpr_code[trim]);
    lna_tau = c2_f * corner_factor / feedback_siemens;
    lna_decay = $exp(-Step / lna_tau);
    lna_ramp = (1.0 - lna_decay) * lna_tau / Step;
  endtask

  // Read the parameters and derive the fixed figures
  initial begin
    real loop_re, loop_im, magnitude;
    string seed_text;

    read_file();
    load_parameters();

    // Take the mid-band gain C1/C2 |T / (1 + T)| with the loop gain T at 1 kHz
    magnitude = $pow(10.0, loop_gain_1khz_db / 20.0);
    loop_re = magnitude * $cos(loop_phase_1khz_deg * Pi / 180.0);
    loop_im = magnitude * $sin(loop_phase_1khz_deg * Pi / 180.0);
    lna_gain = c1_f / c2_f * magnitude / $sqrt((1.0 + loop_re) ** 2 + loop_im ** 2);
    corner_factor = 1.0 + 1.0 / loop_gain;

    out_decay = $exp(-2.0 * Pi * out_corner_hz * Step);
    out_ramp = (1.0 - out_decay) / (2.0 * Pi * out_corner_hz * Step);

    // Noise through one pole at the band's top, sized to the band's rms
    // White noise at the step's full bandwidth would move lout by millivolts each step, which
    // the output stage's slew limit then rectifies into a wandering level.
    noise_decay = $exp(-2.0 * Pi * noise_high_hz * Step);
    noise_step_v = noise_vrms * $sqrt((1.0 - noise_decay ** 2) * (Pi / 2.0)
                   / ($atan(1.0) - $atan(noise_low_hz / noise_high_hz)));
    if ($value$plusargs("noise=%s", seed_text) && seed_text == "0") noise_step_v = 0.0;
    void'($value$plusargs("seed=%d", noise_seed));

    out = out_pd_v;
    elec = 0.0;
    tissue_last = tissue;
    ready = 1'b1;
    if ((^trim) !== 1'bx) set_corner();
  end

  always @(trim) if (ready && (^trim) !== 1'bx) set_corner();

  // Step variables
  real load_f, total_f, drive_v, series_total, current_a, settle_v, tau;
  real elec_v, input_next, stage_next, next_v;
  real noise_v = 0.0;

  // Integrate one step
  // Each section uses the inputs at the start of the step. Nodes whose time constants are far
  // below a microsecond (ain, buf, the reset loop) are taken as settled. An unknown bit is
  // found by xor, because $isunknown of a concatenation reads 1 in Icarus once an input has
  // changed.
  always #(StepNs) if (ready && (^{pd, track, rec, drive, discharge, rst, trim}) !== 1'bx) begin

    // Start settled in the state that the controls give at the first step
    if (!started) begin
      tracking = track;
      in_reset = pd || rst;
      asleep = pd;
      started = 1'b1;
    end

    // Take the sample at the falling edge of track
    if (tracking && !track) begin
      sample_v = elec;
      hold_time = 0.0;
    end
    tracking = track;
    if (!track) hold_time += Step;
    drive_v = track ? 0.0 : hold_offset_v + hold_gain * sample_v + hold_droop_v_per_s * hold_time;

    // Integrate the electrode
    // C1 loads it through SW_rec and the buffer drives it through SW_dis. Beyond its current
    // limit the buffer drives it as a current source.
    load_f = (rec && !pd) ? c1_f : 0.0;
    total_f = interface_f + load_f;
    current_a = 0.0;
    if (discharge && !pd) begin
      series_total = buffer_ohm + discharge_ohm + series_ohm;
      current_a = (drive_v - tissue - interface_v - series_ohm * stimulus) / series_total;
      if (current_a > buffer_max_a || current_a < -buffer_max_a) begin
        current_a = current_a > 0.0 ? buffer_max_a : -buffer_max_a;
        settle_v = (stimulus + current_a) * leak_ohm;
        tau = total_f * leak_ohm;
      end else begin
        tau = total_f / (1.0 / series_total + 1.0 / leak_ohm);
        settle_v = (stimulus + (drive_v - tissue - series_ohm * stimulus) / series_total) * tau / total_f;
      end
    end else begin
      settle_v = stimulus * leak_ohm;
      tau = total_f * leak_ohm;
    end
    interface_v = settle_v + (interface_v - settle_v) * $exp(-Step / tau);
    interface_v -= load_f * (tissue - tissue_last) / total_f;
    tissue_last = tissue;
    elec_v = tissue + interface_v + series_ohm * (stimulus + current_a);
    buffer_v = drive_v - buffer_ohm * current_a;

    // Set ain from SW_rec and SW_drive, or from the tie that holds it at ref when both are open
    if (rec && drive) ain_v = (elec_v * drive_ohm + buffer_v * rec_ohm) / (rec_ohm + drive_ohm);
    else if (rec) ain_v = elec_v;
    else if (drive) ain_v = buffer_v;
    else ain_v = 0.0;

    // Pass ain and the noise through the amplifier's high-pass
    // The update is exact for an input that ramps over the step. Reset holds lout at ref, and
    // its release leaves the charge-injection step that the wake bench measures.
    if (noise_step_v != 0.0)
      noise_v = noise_v * noise_decay + noise_step_v * $dist_normal(noise_seed, 0, 1000000) * 1e-6;
    input_next = ain_v + noise_v;
    if (pd || rst) begin
      lout_v = 0.0;
      in_reset = 1'b1;
    end else begin
      if (in_reset) lout_v = release_step_v;
      in_reset = 1'b0;
      lout_v = lout_v * lna_decay - lna_gain * (input_next - input_v) * lna_ramp;
    end
    input_v = input_next;

    // Pass lout through the output stage
    // The follower's current source limits the rise of out. After power-down out starts from
    // the dip that the wake bench shows once the bias is back.
    if (pd) begin
      mid_v = wake_dip_v;
      stage_input_v = 0.0;
      asleep = 1'b1;
      out = out_pd_v;
    end else begin
      stage_next = out_gain * lout_v;
      if (asleep) stage_input_v = stage_next;
      asleep = 1'b0;
      next_v = stage_next + (mid_v - stage_input_v) * out_decay - (stage_next - stage_input_v) * out_ramp;
      if (next_v - mid_v > out_slew_v_per_s * Step) next_v = mid_v + out_slew_v_per_s * Step;
      mid_v = next_v;
      stage_input_v = stage_next;
      out = out_level_v + mid_v;
      if (out > out_high_v) out = out_high_v;
      if (out < out_low_v) out = out_low_v;
    end
    elec = elec_v;
  end

endmodule
