// Long recording with a 100 Hz stimulation train
`timescale 1ns/1ps

module fusrec_recording_tb;

  parameter int Stimuli = 1000;
  localparam realtime Tick = 1us;
  localparam realtime WakeAt = 1ms;
  localparam realtime TrainStart = 500ms;
  localparam realtime Period = 10ms;
  localparam realtime StimulusLead = 50us;
  localparam realtime StimulusLength = 405us;
  localparam realtime BlankTail = 5us;
  localparam realtime RecoveryDelay = 1ms;
  localparam realtime Window = 20us;
  localparam realtime SpikeLength = 600us;
  localparam int References = 3;
  localparam realtime ReferenceStart = 200ms;
  localparam realtime ReferenceSpacing = 100ms;
  localparam real SpikeVolts = 100e-6;
  localparam real StimulusAmps = 2e-6;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd_req = 1'b1;
  logic blank = 1'b0;
  logic pd, track, rec, drive, discharge, rst;
  logic [3:0] trim;
  real tissue = 0.0;
  real stimulus = 0.0;
  real out, elec;

  sequencer sequencer (.*);

  fusrec_model channel (
    .tissue(tissue), .stimulus(stimulus), .trim(trim),
    .pd(pd), .track(track), .rec(rec), .drive(drive), .discharge(discharge), .rst(rst),
    .out(out), .elec(elec)
  );

  always #5us clk = ~clk;

  // Biphasic test spike with 20 us ramps, as the channel bench draws it
  function automatic real spike_at(realtime offset);
    if (offset < 0 || offset >= 540us) return 0.0;
    if (offset < 20us) return SpikeVolts * offset / 20us;
    if (offset < 250us) return SpikeVolts;
    if (offset < 290us) return SpikeVolts * (1.0 - 2.0 * (offset - 250us) / 40us);
    if (offset < 520us) return -SpikeVolts;
    return -SpikeVolts * (1.0 - (offset - 520us) / 20us);
  endfunction

  // Charge-balanced stimulus with 5 us edges
  function automatic real stimulus_at(realtime offset);
    if (offset < 0 || offset >= StimulusLength) return 0.0;
    if (offset < 5us) return StimulusAmps * offset / 5us;
    if (offset < 200us) return StimulusAmps;
    if (offset < 205us) return StimulusAmps * (1.0 - 2.0 * (offset - 200us) / 5us);
    if (offset < 400us) return -StimulusAmps;
    return -StimulusAmps * (1.0 - (offset - 400us) / 5us);
  endfunction

  // Schedule of one period of the train
  function automatic realtime blank_rise(int index);
    return TrainStart + index * Period;
  endfunction

  function automatic realtime stimulus_end(int index);
    return blank_rise(index) + StimulusLead + StimulusLength;
  endfunction

  int file;
  int index;
  realtime now, offset;

  initial begin
    string file_name;
    int code;

    if (!$value$plusargs("out=%s", file_name)) $fatal(1, "fusrec_recording_tb: give +out=FILE");
    if (!$value$plusargs("trim=%d", code)) $fatal(1, "fusrec_recording_tb: give +trim=CODE");
    trim = 4'(code);
    file = $fopen(file_name, "w");
    if (file == 0) $fatal(1, "fusrec_recording_tb: cannot write %s", file_name);
    $fwrite(file, "# trim %0d stimuli %0d period_s %.6e\n", code, Stimuli, Period * 1e-9);

    // Reset in power-down, then wake
    #20us rst_n = 1'b1;
    #(WakeAt - 20us) pd_req = 1'b0;
  end

  // Drive the sources half a model step after each step, and log the windows
  // Rows are b (before blank), r (before the recovery instant) and s (test spike), with the
  // stimulus index, or the reference spike's index below zero. A logged output comes from the
  // sources set one tick earlier, so the spike's template is logged a tick late.
  initial begin
    #(Tick / 2);
    forever begin
      now = $realtime;
      tissue = 0.0;
      stimulus = 0.0;
      for (int reference = 0; reference < References; reference++) begin
        offset = now - (ReferenceStart + reference * ReferenceSpacing);
        tissue += spike_at(offset);
        if (offset >= 0 && offset < SpikeLength)
          $fwrite(file, "s %0d %.9e %.12e %.12e\n", -1 - reference, now * 1e-9, out, spike_at(offset - Tick));
      end
      if (now >= TrainStart - Window - Tick) begin
        index = int'((now - TrainStart) / Period);
        if (index < 0) index = 0;
        if (index >= Stimuli) begin
          $fclose(file);
          $finish;
        end else begin
          stimulus = stimulus_at(now - blank_rise(index) - StimulusLead);
          blank = now >= blank_rise(index) && now < stimulus_end(index) + BlankTail;
          offset = now - stimulus_end(index) - RecoveryDelay;
          tissue += spike_at(offset);
          if (now >= blank_rise(index) - Window - Tick && now < blank_rise(index))
            $fwrite(file, "b %0d %.9e %.12e\n", index, now * 1e-9, out);
          if (offset >= -Window - Tick && offset < 0)
            $fwrite(file, "r %0d %.9e %.12e\n", index, now * 1e-9, out);
          if (offset >= 0 && offset < SpikeLength)
            $fwrite(file, "s %0d %.9e %.12e %.12e\n", index, now * 1e-9, out, spike_at(offset - Tick));
        end
      end
      #(Tick);
    end
  end

endmodule
