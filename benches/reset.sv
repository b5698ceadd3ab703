module reset_bench;

  timeunit 1ns;
  timeprecision 1ps;

  logic CLK = 1'b0;
  logic RST_N;
  logic [7:0] CODE = 8'bx;
  wire [18:0] D;

  odisyn_logic logic_core (
    .CLK   (CLK),
    .RST_N (RST_N),
    .CODE  (CODE),
    .D     (D)
  );

  // reset from time 0, before any clock edge and with an unknown code. The nonblocking
  // assignment makes the step from x to 0 a falling edge that the register is already waiting for.
  initial
    RST_N <= 1'b0;

  initial begin
    string view;
    int unknown;

    if (!$value$plusargs("view=%s", view))
      $fatal(1, "reset: no +view= given");

    #10;
    unknown = 0;
    for (int k = 0; k < $bits(D); k++)
      if (D[k] !== 1'b0 && D[k] !== 1'b1)
        unknown++;
    $display("%s: D = %b", view, D);
    $display("%s_unknown_outputs = %0d", view, unknown);
    $finish;
  end

endmodule
