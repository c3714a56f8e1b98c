// Sequencer for d_cosim
`timescale 1ns/1ps

// Pack the ports into one input and one output vector, because d_cosim maps
// its node lists onto vectors most significant bit first.
module sequencer_cosim (
  input  logic [3:0] controls,
  output logic [5:0] states
);
  sequencer core (
    .clk(controls[3]), .rst_n(controls[2]), .pd_req(controls[1]), .blank(controls[0]),
    .pd(states[5]), .track(states[4]), .rec(states[3]), .drive(states[2]),
    .discharge(states[1]), .rst(states[0])
  );
endmodule
