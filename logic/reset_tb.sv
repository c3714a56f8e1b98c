// Sequencer reset test
`timescale 1ns/1ps

module reset_tb;

  localparam realtime Period = 10us;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic pd_req = 1'bx;
  logic blank = 1'bx;
  logic pd, track, rec, drive, discharge, rst;

  logic [5:0] outputs;
  logic [5:0] unknown_seen = '0;
  logic       checking = 1'b0;
  int         samples = 0;

  sequencer dut (.*);

  assign outputs = {pd, track, rec, drive, discharge, rst};

  always #(Period / 2) clk = ~clk;

  // Sample the outputs on every change and mid-period
  always @(outputs) if (checking) #1ns sample();
  always @(negedge clk) if (checking) sample();

  task automatic sample();
    samples++;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if ($isunknown(outputs[bit_index]) && !unknown_seen[bit_index]) begin
        unknown_seen[bit_index] = 1'b1;
        $display("unknown output %s = %b at %0t", name(bit_index), outputs[bit_index], $realtime);
      end
  endtask

  function automatic string name(int bit_index);
    case (bit_index)
      5: return "pd";
      4: return "track";
      3: return "rec";
      2: return "drive";
      1: return "discharge";
      default: return "rst";
    endcase
  endfunction

  initial begin
    $timeformat(-6, 2, " us", 0);

    // Assert reset with unknown inputs and a running clock
    #500ns rst_n = 1'b0;
    $display("reset asserted with pd_req and blank unknown");
    #500ns checking = 1'b1;
    repeat (5) @(posedge clk);

    // Release with pd_req low, so the channel wakes from reset
    #3us pd_req = 1'b0;
    blank = 1'b0;
    #1us rst_n = 1'b1;
    $display("reset released with pd_req low");
    repeat (40) @(posedge clk);

    // Reset again during a blank
    #2us blank = 1'b1;
    repeat (4) @(posedge clk);
    #4us rst_n = 1'b0;
    $display("reset asserted during a blank");
    repeat (3) @(posedge clk);
    #4us rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #3us blank = 1'b0;
    repeat (30) @(posedge clk);

    // Release with pd_req high
    #2us rst_n = 1'b0;
    pd_req = 1'b1;
    repeat (2) @(posedge clk);
    #5us rst_n = 1'b1;
    $display("reset released with pd_req high");
    repeat (10) @(posedge clk);

    #1us;
    if (samples == 0) $fatal(1, "reset test took no samples");
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
