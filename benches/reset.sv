module reset_bench;

  timeunit 1ns;
  timeprecision 1ps;

  import rotation::*;

  logic CLK = 1'b0;
  logic RST_N;
  logic DEM = 1'b1;
  logic [7:0] CODE = 8'bx;
  wire [18:0] D;

  odisyn_logic logic_core (
    .CLK   (CLK),
    .RST_N (RST_N),
    .DEM   (DEM),
    .CODE  (CODE),
    .D     (D)
  );

  // reset from time 0, before any clock edge and with an unknown code. The nonblocking
  // assignment makes the step from x to 0 a falling edge that the register is already waiting for.
  initial
    RST_N <= 1'b0;

  function automatic int unknown_lines();
    int count = 0;
    for (int k = 0; k < $bits(D); k++)
      if (D[k] !== 1'b0 && D[k] !== 1'b1)
        count++;
    return count;
  endfunction

  // known codes clocked in with DEM at 1, whose pointer wraps; an uncleared pointer leaves them unknown
  logic [7:0] codes [6] = '{8'd117, 8'd150, 8'd60, 8'd255, 8'd200, 8'd45};

  initial begin
    string view;
    int before_clock;
    int after_clock;
    int wrong;
    int pointer;
    int count;

    if (!$value$plusargs("view=%s", view))
      $fatal(1, "reset: no +view= given");

    #10;
    before_clock = unknown_lines();
    $display("%s: D = %b", view, D);

    #5;
    RST_N = 1'b1;
    after_clock = 0;
    wrong = 0;
    pointer = 0;
    count = 0;
    foreach (codes[index]) begin
      CODE = codes[index];
      #5;
      CLK = 1'b1;
      pointer = next_pointer(1'b1, pointer, count);
      count = CODE[7:4];
      #5;
      // a line that is unknown counts as such, not as wrong
      if (unknown_lines() > 0)
        after_clock += unknown_lines();
      else if (D !== expected_lines(CODE, pointer))
        wrong++;
      $display("%s: code %0d, D = %b", view, CODE, D);
      #5;
      CLK = 1'b0;
      #5;
    end

    $display("%s_unknown_before_clock = %0d", view, before_clock);
    $display("%s_unknown_after_clock = %0d", view, after_clock);
    $display("%s_wrong_lines = %0d", view, wrong);
    $display("%s_unknown_outputs = %0d", view, before_clock + after_clock);
    $finish;
  end

endmodule
