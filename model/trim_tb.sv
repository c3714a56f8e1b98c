// Model response at every trim code
`timescale 1ns/1ps

module fusrec_trim_tb;

  // Mode 0 steps the electrode's source by SourceVolts, mode 1 drives it with a 1 kHz sine
  parameter real StepNs = 1000.0;
  parameter int Mode = 0;
  localparam int Codes = 16;
  localparam real SourceVolts = 100e-6;
  localparam real Pi = 3.14159265358979;

  real tissue = 0.0;
  real stimulus = 0.0;
  real out [Codes];
  real elec [Codes];
  logic pd = 1'b0;
  logic track = 1'b1;
  logic rec = 1'b1;
  logic drive = 1'b0;
  logic discharge = 1'b0;
  logic rst = 1'b0;

  for (genvar code = 0; code < Codes; code++) begin : channel
    fusrec_model #(.StepNs(StepNs)) model (
      .tissue(tissue), .stimulus(stimulus), .trim(4'(code)),
      .pd(pd), .track(track), .rec(rec), .drive(drive), .discharge(discharge), .rst(rst),
      .out(out[code]), .elec(elec[code])
    );
  end

  initial begin
    string file_name;
    real seconds, time_s;
    int file;

    if (!$value$plusargs("out=%s", file_name)) $fatal(1, "fusrec_trim_tb: give +out=FILE");
    if (!$value$plusargs("seconds=%f", seconds)) $fatal(1, "fusrec_trim_tb: give +seconds=S");
    file = $fopen(file_name, "w");
    if (file == 0) $fatal(1, "fusrec_trim_tb: cannot write %s", file_name);

    // Move the source half a step after each model step, and log the outputs before it
    #(StepNs / 2.0);
    while ($realtime * 1e-9 < seconds) begin
      time_s = $realtime * 1e-9;
      $fwrite(file, "%.9e %.9e", time_s, tissue);
      for (int code = 0; code < Codes; code++) $fwrite(file, " %.12e", out[code]);
      $fwrite(file, "\n");
      if (Mode == 0) tissue = time_s > 10.0 * StepNs * 1e-9 ? SourceVolts : 0.0;
      else tissue = SourceVolts * $sin(2.0 * Pi * 1e3 * (time_s + StepNs * 0.5e-9));
      #(StepNs);
    end
    $fclose(file);
    $finish;
  end

endmodule
