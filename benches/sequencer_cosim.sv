// Sequencer for d_cosim
`timescale 1ns/1ps

// Pack the ports into one input and one output vector, because d_cosim maps
// its node lists onto vectors most significant bit first. d_cosim's outputs
// are low at the operating point, before Icarus runs, so pd, track, rec and
// rst leave inverted and the bench turns them back with kit inverters. The
// operating point is then the sequencer's reset state.
module sequencer_cosim (
  input  logic [3:0] controls,
  output logic [5:0] states
);
  logic pd, track, rec, rst;

  sequencer core (
    .clk(controls[3]), .rst_n(controls[2]), .pd_req(controls[1]), .blank(controls[0]),
    .pd(pd), .track(track), .rec(rec), .drive(states[2]), .discharge(states[1]), .rst(rst)
  );

  assign states[5] = ~pd;
  assign states[4] = ~track;
  assign states[3] = ~rec;
  assign states[0] = ~rst;
endmodule
