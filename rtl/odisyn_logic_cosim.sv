// vlnggen orders the ports of the top module by its own rule, so the model
// takes one input vector and one output vector. The d_cosim port lists are
// written most significant bit first.
//   in  = {DEM, RST_N, CLK, CODE[7:0]}
//   out = D[18:0]
module odisyn_logic_cosim (
  input  logic [10:0] in,
  output logic [18:0] out
);

  odisyn_logic logic_core (
    .CLK   (in[8]),
    .RST_N (in[9]),
    .DEM   (in[10]),
    .CODE  (in[7:0]),
    .D     (out)
  );

endmodule
