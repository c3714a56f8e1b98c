// Sequencer bench on the channel model
`timescale 1ns/1ps

module sequencer_tb;

  localparam realtime Period = 10us;
  localparam realtime StimulusLead = 50us;
  localparam realtime StimulusLength = 405us;
  localparam realtime BlankTail = 5us;
  localparam realtime RecoveryDelay = 1.0ms;
  localparam real StimulusAmps = 2e-6;
  localparam real RecoveryLimitVolts = 200e-6;
  localparam real ToneVolts = 100e-6;
  localparam real ToneHertz = 1e3;
  localparam real GainMin = 89.1;
  localparam real GainMax = 112.2;

  localparam int Pd = 0;
  localparam int Track = 1;
  localparam int Rec = 2;
  localparam int Drive = 3;
  localparam int Discharge = 4;
  localparam int Rst = 5;
  localparam int Outputs = 6;
  localparam int EdgeLimit = 2048;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic pd_req = 1'b1;
  logic blank = 1'b0;
  logic pd, track, rec, drive, discharge, rst;
  logic [3:0] trim = 4'd7;
  real tissue = 0.0;
  real stimulus = 0.0;
  real out, elec;
  logic [5:0] outputs;

  int failures = 0;
  int checks = 0;
  real gain = GainMin;
  logic reset_done = 1'b0;

  realtime edge_time [Outputs][EdgeLimit];
  logic    edge_level [Outputs][EdgeLimit];
  int      edge_count [Outputs];

  sequencer sequencer (.*);

  fusrec_model channel (
    .tissue(tissue), .stimulus(stimulus), .trim(trim),
    .pd(pd), .track(track), .rec(rec), .drive(drive), .discharge(discharge), .rst(rst),
    .out(out), .elec(elec)
  );

  assign outputs = {pd, track, rec, drive, discharge, rst};

  always #(Period / 2) clk = ~clk;

  // Log every output edge
  initial foreach (edge_count[index]) edge_count[index] = 0;
  always @(pd) log_edge(Pd, pd);
  always @(track) log_edge(Track, track);
  always @(rec) log_edge(Rec, rec);
  always @(drive) log_edge(Drive, drive);
  always @(discharge) log_edge(Discharge, discharge);
  always @(rst) log_edge(Rst, rst);

  function automatic void log_edge(int index, logic level);
    if (edge_count[index] == EdgeLimit) $fatal(1, "edge log of %s is full", name(index));
    edge_time[index][edge_count[index]] = $realtime;
    edge_level[index][edge_count[index]] = level;
    edge_count[index]++;
  endfunction

  function automatic string name(int index);
    case (index)
      Pd: return "pd";
      Track: return "track";
      Rec: return "rec";
      Drive: return "drive";
      Discharge: return "discharge";
      default: return "rst";
    endcase
  endfunction

  function automatic logic level_of(int index);
    case (index)
      Pd: return pd;
      Track: return track;
      Rec: return rec;
      Drive: return drive;
      Discharge: return discharge;
      default: return rst;
    endcase
  endfunction

  // Count failures and find edges
  function automatic void fail(string message);
    failures++;
    $display("FAIL at %0t: %s", $realtime, message);
  endfunction

  function automatic realtime first_edge(int index, logic level, realtime after);
    for (int edge_index = 0; edge_index < edge_count[index]; edge_index++)
      if (edge_time[index][edge_index] > after && edge_level[index][edge_index] === level)
        return edge_time[index][edge_index];
    return -1.0;
  endfunction

  // An edge in slot n of a pin change lands n + 1 to n + 2 periods after it, because the
  // synchroniser's first stage catches the change at the next clock edge.
  function automatic void check_slot(string label, int index, logic level, realtime pin_time, int slot);
    check_slot_after(label, index, level, pin_time, slot, pin_time);
  endfunction

  function automatic void check_slot_after(string label, int index, logic level, realtime pin_time, int slot,
                                           realtime after);
    realtime edge_at = first_edge(index, level, after);
    realtime earliest = pin_time + (slot + 1) * Period;
    realtime latest = pin_time + (slot + 2) * Period;
    checks++;
    if (edge_at < 0)
      fail($sformatf("%s: %s never went to %b after %0t", label, name(index), level, pin_time));
    else if (edge_at <= earliest || edge_at > latest)
      fail($sformatf("%s: %s went to %b at %0t, outside slot %0d (%0t to %0t)",
                     label, name(index), level, edge_at, slot, earliest, latest));
  endfunction

  function automatic void check_no_edge(string label, int index, logic level, realtime from, realtime to);
    realtime edge_at = first_edge(index, level, from);
    checks++;
    if (edge_at >= 0 && edge_at <= to)
      fail($sformatf("%s: %s went to %b at %0t", label, name(index), level, edge_at));
  endfunction

  function automatic void check_level(string label, int index, logic level);
    checks++;
    if (level_of(index) !== level)
      fail($sformatf("%s: %s is %b, not %b", label, name(index), level_of(index), level));
  endfunction

  function automatic void check_outputs(string label, logic [5:0] expected);
    checks++;
    if (outputs !== expected)
      fail($sformatf("%s: pd track rec drive discharge rst = %b, not %b", label, outputs, expected));
  endfunction

  localparam logic [5:0] OffOutputs = 6'b111001;
  localparam logic [5:0] DetachOutputs = 6'b100001;
  localparam logic [5:0] RecordOutputs = 6'b011000;

  // Check the rules that hold at every instant, once for each breach
  logic loop_breach = 1'b0;
  logic release_breach = 1'b0;
  logic off_breach = 1'b0;
  logic unknown_breach = 1'b0;

  always @(outputs) begin
    #1ns;
    if (reset_done) begin
      if ($isunknown(outputs)) begin
        if (!unknown_breach) fail("an output is unknown after reset");
        unknown_breach = 1'b1;
      end else unknown_breach = 1'b0;

      if (track && (drive || discharge)) begin
        if (!loop_breach) fail("drive or discharge is high while track is high");
        loop_breach = 1'b1;
      end else loop_breach = 1'b0;

      if (!rst && !rec) begin
        if (!release_breach) fail("rst is low while rec is low");
        release_breach = 1'b1;
      end else release_breach = 1'b0;

      if (pd && outputs !== OffOutputs && outputs !== DetachOutputs) begin
        if (!off_breach) fail("pd is high with other outputs than the off state's or the wake's first slot's");
        off_breach = 1'b1;
      end else off_breach = 1'b0;
    end
  end

  // Check that rst is released at least two slots after rec reconnects
  always @(negedge rst) begin
    realtime rec_rise;
    #1ns;
    if (reset_done) begin
      checks++;
      rec_rise = -1.0;
      for (int edge_index = 0; edge_index < edge_count[Rec]; edge_index++)
        if (edge_level[Rec][edge_index] === 1'b1) rec_rise = edge_time[Rec][edge_index];
      if (!rec)
        fail("rst released while rec is low");
      else if (rec_rise > $realtime - 1ns - 2 * Period)
        fail($sformatf("rst released %0t after rec rose, less than two slots", $realtime - 1ns - rec_rise));
    end
  end

  // Drive the stimulus
  task automatic ramp_stimulus(real from, real to);
    for (int step = 1; step <= 20; step++) begin
      #250ns stimulus = from + (to - from) * step / 20.0;
    end
  endtask

  task automatic apply_stimulus(string label, output realtime stimulus_end);
    check_level({label, ", rec fallen before the stimulus"}, Rec, 1'b0);
    ramp_stimulus(0.0, StimulusAmps);
    #195us;
    ramp_stimulus(StimulusAmps, -StimulusAmps);
    #195us;
    ramp_stimulus(-StimulusAmps, 0.0);
    stimulus_end = $realtime;
  endtask

  // Measure the gain from the tone's in-phase and quadrature sums over whole periods
  task automatic measure_gain();
    real phase, amplitude;
    real out_sine = 0.0, out_cosine = 0.0, out_sum = 0.0, sine_sum = 0.0, cosine_sum = 0.0;
    int samples = 0;
    realtime start = $realtime;
    while ($realtime - start < 6ms) begin
      #500ns phase = 2.0 * 3.14159265358979 * ToneHertz * ($realtime - start) * 1e-9;
      tissue = ToneVolts * $sin(phase);
      if ($realtime - start > 2ms) begin
        out_sine += out * $sin(phase);
        out_cosine += out * $cos(phase);
        out_sum += out;
        sine_sum += $sin(phase);
        cosine_sum += $cos(phase);
        samples++;
      end
    end
    tissue = 0.0;
    out_sine -= out_sum / samples * sine_sum;
    out_cosine -= out_sum / samples * cosine_sum;
    amplitude = 2.0 * $sqrt(out_sine ** 2 + out_cosine ** 2) / samples;
    checks++;
    if (amplitude / ToneVolts >= GainMin && amplitude / ToneVolts <= GainMax) begin
      gain = amplitude / ToneVolts;
      $display("channel gain at 1 kHz %0.2f", gain);
    end else
      fail($sformatf("channel gain at 1 kHz is %0.2f, outside %0.1f to %0.1f, so residuals use %0.1f",
                     amplitude / ToneVolts, GainMin, GainMax, gain));
  endtask

  function automatic void check_residual(string label, real baseline);
    real residual = (out - baseline) / gain;
    checks++;
    $display("%s: output %0.1f uV input-referred from its baseline 1.0 ms after the stimulus",
             label, residual * 1e6);
    if (!(residual <= RecoveryLimitVolts && residual >= -RecoveryLimitVolts))
      fail($sformatf("%s: residual %0.1f uV beyond %0.0f uV", label, residual * 1e6, RecoveryLimitVolts * 1e6));
  endfunction

  // Check the wake's detach, its own sample and the reconnection
  function automatic void check_wake(string label, realtime wake_time);
    check_slot({label, ", rec falls"}, Rec, 1'b0, wake_time, 0);
    check_slot({label, ", track falls"}, Track, 1'b0, wake_time, 0);
    check_slot({label, ", pd falls"}, Pd, 1'b0, wake_time, 1);
    check_slot({label, ", track rises"}, Track, 1'b1, wake_time, 5);
    check_slot_after({label, ", track falls for the sample"}, Track, 1'b0, wake_time, 19, wake_time + 10 * Period);
    check_slot({label, ", drive rises"}, Drive, 1'b1, wake_time, 20);
    check_slot({label, ", drive falls"}, Drive, 1'b0, wake_time, 21);
    check_slot({label, ", rec rises"}, Rec, 1'b1, wake_time, 21);
    check_slot_after({label, ", track rises to reconnect"}, Track, 1'b1, wake_time, 21, wake_time + 20 * Period);
    check_slot({label, ", rst falls"}, Rst, 1'b0, wake_time, 31);
    check_no_edge(label, Discharge, 1'b1, wake_time, wake_time + 40 * Period);
  endfunction

  // Check one blank and its restore
  function automatic void check_blank_rise(string label, realtime blank_rise, logic rst_was_high);
    check_slot({label, ", track falls"}, Track, 1'b0, blank_rise, 0);
    check_slot({label, ", rec falls"}, Rec, 1'b0, blank_rise, 1);
    check_slot({label, ", drive rises"}, Drive, 1'b1, blank_rise, 1);
    if (!rst_was_high) check_slot({label, ", rst rises"}, Rst, 1'b1, blank_rise, 1);
  endfunction

  function automatic void check_restore(string label, realtime blank_fall);
    check_slot({label, ", discharge rises"}, Discharge, 1'b1, blank_fall, 0);
    check_slot({label, ", discharge falls"}, Discharge, 1'b0, blank_fall, 20);
    check_slot({label, ", drive falls"}, Drive, 1'b0, blank_fall, 20);
    check_slot({label, ", rec rises"}, Rec, 1'b1, blank_fall, 20);
    check_slot({label, ", track rises"}, Track, 1'b1, blank_fall, 20);
    check_slot({label, ", rst falls"}, Rst, 1'b0, blank_fall, 22);
  endfunction

  // Run every case
  realtime pin_time, blank_rise, blank_fall, stimulus_end, wake_time;
  realtime first_fall, second_rise;
  real baseline;

  initial begin
    $timeformat(-6, 2, " us", 0);

    // Reset in power-down
    $display("reset in power-down");
    #500ns rst_n = 1'b0;
    #2us check_outputs("during reset", OffOutputs);
    #20us rst_n = 1'b1;
    reset_done = 1'b1;
    repeat (5) @(posedge clk);
    #3us check_outputs("off after reset", OffOutputs);

    // Wake from power-down
    $display("wake");
    wake_time = $realtime;
    pd_req = 1'b0;
    #400us;
    check_wake("wake", wake_time);
    check_outputs("recording after wake", RecordOutputs);

    // Measure the gain once the channel has settled
    #2.6ms measure_gain();
    #1ms;

    // Blank one stimulus in recording
    $display("one stimulus");
    baseline = out;
    blank_rise = $realtime;
    blank = 1'b1;
    #StimulusLead apply_stimulus("one stimulus", stimulus_end);
    #BlankTail blank = 1'b0;
    blank_fall = $realtime;
    #(RecoveryDelay - BlankTail) check_residual("one stimulus", baseline);
    check_blank_rise("one stimulus", blank_rise, 1'b0);
    check_restore("one stimulus", blank_fall);
    #2ms;

    // Blank two stimuli 150 us apart
    $display("two stimuli 150 us apart");
    baseline = out;
    blank_rise = $realtime;
    blank = 1'b1;
    #StimulusLead apply_stimulus("first of two stimuli", stimulus_end);
    #BlankTail blank = 1'b0;
    first_fall = $realtime;
    #(150us - StimulusLead - BlankTail) blank = 1'b1;
    second_rise = $realtime;
    #StimulusLead apply_stimulus("second of two stimuli", stimulus_end);
    #BlankTail blank = 1'b0;
    blank_fall = $realtime;
    #(RecoveryDelay - BlankTail) check_residual("two stimuli", baseline);
    check_blank_rise("first of two stimuli", blank_rise, 1'b0);
    check_slot("first of two stimuli, discharge rises", Discharge, 1'b1, first_fall, 0);
    check_slot("second blank during the restore, discharge falls", Discharge, 1'b0, second_rise, 0);
    check_no_edge("between two stimuli", Track, 1'b1, first_fall, blank_fall);
    check_no_edge("between two stimuli", Rec, 1'b1, first_fall, blank_fall);
    check_no_edge("between two stimuli", Drive, 1'b0, first_fall, blank_fall);
    check_no_edge("between two stimuli", Rst, 1'b0, blank_rise, blank_fall);
    check_restore("second of two stimuli", blank_fall);
    #2ms;

    // Power down from recording
    $display("power-down");
    baseline = out;
    pin_time = $realtime;
    pd_req = 1'b1;
    #1ms;
    check_slot("power-down, pd rises", Pd, 1'b1, pin_time, 0);
    check_slot("power-down, rst rises", Rst, 1'b1, pin_time, 0);
    check_outputs("in power-down", OffOutputs);

    // Stimulate during wake-up, with the restore ending after the wake count
    $display("stimulus during wake-up");
    wake_time = $realtime;
    pd_req = 1'b0;
    #100us blank = 1'b1;
    blank_rise = $realtime;
    #StimulusLead apply_stimulus("stimulus during wake-up", stimulus_end);
    #BlankTail blank = 1'b0;
    blank_fall = $realtime;
    #(RecoveryDelay - BlankTail) check_residual("stimulus during wake-up", baseline);
    check_slot("stimulus during wake-up, pd falls", Pd, 1'b0, wake_time, 1);
    check_slot("stimulus during wake-up, track falls", Track, 1'b0, blank_rise, 0);
    check_slot("stimulus during wake-up, drive rises", Drive, 1'b1, blank_rise, 1);
    check_no_edge("stimulus during wake-up", Rec, 1'b1, wake_time, blank_fall);
    check_no_edge("stimulus during wake-up", Rst, 1'b0, wake_time, blank_fall);
    check_restore("stimulus during wake-up", blank_fall);
    #2ms;

    // Blank briefly during wake-up, with the restore ending before the wake count
    $display("short blank during wake-up");
    pd_req = 1'b1;
    #200us wake_time = $realtime;
    pd_req = 1'b0;
    #20us blank = 1'b1;
    blank_rise = $realtime;
    #30us blank = 1'b0;
    blank_fall = $realtime;
    #400us;
    check_slot("short blank during wake-up, drive rises", Drive, 1'b1, blank_rise, 1);
    check_no_edge("short blank during wake-up, no sample yet", Track, 1'b1, wake_time, blank_fall);
    check_no_edge("short blank during wake-up, discharge skipped", Discharge, 1'b1, wake_time, $realtime);
    check_slot("short blank during wake-up, rec rises", Rec, 1'b1, blank_fall, 20);
    check_slot("short blank during wake-up, track rises", Track, 1'b1, blank_fall, 20);
    check_slot("short blank during wake-up, rst falls at the wake count", Rst, 1'b0, wake_time, 31);
    #1ms;

    // Reset with pd_req low
    $display("reset with pd_req low");
    rst_n = 1'b0;
    #2us check_outputs("reset during recording", OffOutputs);
    #20us rst_n = 1'b1;
    pin_time = $realtime;
    #400us;
    check_wake("reset with pd_req low", pin_time);
    check_outputs("recording after reset with pd_req low", RecordOutputs);
    #1ms;

    // End power-down with blank high
    $display("blank high when power-down ends");
    pd_req = 1'b1;
    #200us blank = 1'b1;
    #200us wake_time = $realtime;
    pd_req = 1'b0;
    #StimulusLead apply_stimulus("blank high at wake", stimulus_end);
    #BlankTail blank = 1'b0;
    blank_fall = $realtime;
    #400us;
    check_slot("blank high at wake, pd falls", Pd, 1'b0, wake_time, 1);
    check_slot("blank high at wake, track falls", Track, 1'b0, wake_time, 0);
    check_slot("blank high at wake, rec falls", Rec, 1'b0, wake_time, 0);
    check_slot("blank high at wake, drive rises", Drive, 1'b1, wake_time, 2);
    check_no_edge("blank high at wake, discharge skipped", Discharge, 1'b1, wake_time, $realtime);
    check_slot("blank high at wake, rec rises", Rec, 1'b1, blank_fall, 20);
    check_slot("blank high at wake, rst falls", Rst, 1'b0, blank_fall, 22);
    check_outputs("recording after blank high at wake", RecordOutputs);
    #1ms;

    // Drop blank in power-down and in reset
    $display("orphan blank falls");
    pd_req = 1'b1;
    #100us blank = 1'b1;
    #100us blank = 1'b0;
    #100us wake_time = $realtime;
    pd_req = 1'b0;
    #400us;
    check_no_edge("blank fall in power-down", Track, 1'b0, wake_time - 300us, wake_time);
    check_no_edge("blank fall in power-down", Discharge, 1'b1, wake_time - 300us, $realtime);
    check_wake("blank fall in power-down", wake_time);
    blank = 1'b1;
    #100us rst_n = 1'b0;
    pin_time = $realtime;
    #20us blank = 1'b0;
    #20us rst_n = 1'b1;
    #400us;
    check_no_edge("blank fall in reset", Discharge, 1'b1, pin_time, $realtime);
    check_no_edge("blank fall in reset", Track, 1'b0, pin_time, pin_time + 40us);
    check_outputs("recording after blank fall in reset", RecordOutputs);
    #1ms;

    // Request power-down during a blank
    $display("power-down during a blank");
    blank = 1'b1;
    #100us pd_req = 1'b1;
    pin_time = $realtime;
    #100us blank = 1'b0;
    #100us;
    check_slot("power-down during a blank, pd rises", Pd, 1'b1, pin_time, 0);
    check_slot("power-down during a blank, rec rises", Rec, 1'b1, pin_time, 0);
    check_slot("power-down during a blank, drive falls", Drive, 1'b0, pin_time, 0);
    check_no_edge("power-down during a blank", Discharge, 1'b1, pin_time - 100us, $realtime);
    check_outputs("power-down during a blank", OffOutputs);
    wake_time = $realtime;
    pd_req = 1'b0;
    #400us check_wake("wake after power-down during a blank", wake_time);
    check_outputs("recording at the end", RecordOutputs);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
