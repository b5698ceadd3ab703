module logic_bench;

  timeunit 1ns;
  timeprecision 1ps;

  localparam real HALF_PERIOD_NS = 10.0;
  localparam real SETTLED_NS = 15.0;
  localparam real TOLERANCE_LSB = 0.5;
  localparam int RANDOM_CODES = 300;
  localparam int RANDOM_SEED = 20250;
  localparam int STEP_CODES = 40;
  localparam int SHOWN_FAILURES = 10;

  logic CLK = 1'b0;
  logic RST_N = 1'b0;
  logic RANGE = 1'b1;
  logic [7:0] CODE = 8'd0;
  real IOUTP;
  real IOUTN;

  odisyn_model dut (
    .CLK   (CLK),
    .RST_N (RST_N),
    .RANGE (RANGE),
    .CODE  (CODE),
    .IOUTP (IOUTP),
    .IOUTN (IOUTN)
  );

  // 50 MHz clock, which stays high while hold_high is set
  bit hold_high = 1'b0;

  always #(HALF_PERIOD_NS)
    if (!(hold_high && CLK))
      CLK = ~CLK;

  // expected decode and output
  function automatic logic [18:0] expected_lines(input logic [7:0] code);
    logic [18:0] lines;
    lines[3:0] = code[3:0];
    for (int k = 0; k < 15; k++)
      lines[4 + k] = code[7:4] > k;
    return lines;
  endfunction

  function automatic real lsb_amps(input logic range_high);
    return range_high ? 1.5e-6 : 0.375e-6;
  endfunction

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN_FAILURES)
      $display("failed at %0.1f ns, range %b: %s", $realtime, RANGE, what);
  endtask

  task automatic check_lines(input logic [18:0] expected, input string what);
    if (dut.logic_core.D !== expected)
      fail($sformatf("%s, D = %b, expected %b", what, dut.logic_core.D, expected));
  endtask

  task automatic check_output(input int code, input string what);
    real output_lsb;
    real error_lsb;
    output_lsb = (IOUTP - IOUTN) / lsb_amps(RANGE);
    error_lsb = output_lsb - (2 * code - 255);
    // written so that a NaN fails too
    if (!(error_lsb <= TOLERANCE_LSB && error_lsb >= -TOLERANCE_LSB))
      fail($sformatf("%s, I+ - I- = %0.3f LSB, expected %0d", what, output_lsb, 2 * code - 255));
  endtask

  // every sampled code: D before the falling edge, output before the next falling edge
  int resets = 0;
  int samples = 0;
  int output_checks = 0;
  int cut_by_reset = 0;

  task automatic check_sample(input logic [7:0] code, input int reset_count);
    #(HALF_PERIOD_NS - 0.1);
    if (resets != reset_count) begin
      cut_by_reset++;
    end else begin
      check_lines(expected_lines(code), $sformatf("code %0d sampled", code));
      #(2 * HALF_PERIOD_NS);
      if (resets != reset_count) begin
        cut_by_reset++;
      end else begin
        output_checks++;
        check_output(code, $sformatf("code %0d settled", code));
      end
    end
  endtask

  bit sampling = 1'b1;

  always @(posedge CLK)
    if (sampling && RST_N === 1'b1) begin
      samples++;
      fork
        check_sample(CODE, resets);
      join_none
    end

  // stimulus
  int applied = 0;

  task automatic apply(input logic [7:0] code);
    @(negedge CLK);
    #(HALF_PERIOD_NS / 2);
    CODE = code;
    applied++;
  endtask

  task automatic start_range(input logic range_high);
    RST_N = 1'b0;
    resets++;
    RANGE = range_high;
    repeat (3) @(posedge CLK);
    #(HALF_PERIOD_NS / 2);
    RST_N = 1'b1;
  endtask

  task automatic check_reset_state(input string what);
    check_lines(19'd0, what);
    check_output(0, what);
  endtask

  // reset pulled low 4 ns after an edge and released 31 ns later, both away from the edges
  int pulses = 0;

  task automatic pulse_reset(input logic clock_level, input bit stop_clock);
    realtime fallen;
    pulses++;
    if (clock_level)
      @(posedge CLK);
    else
      @(negedge CLK);

    // hold the clock a cycle later, so that the latches and the register both hold the last code
    if (stop_clock) begin
      @(posedge CLK);
      hold_high = 1'b1;
    end
    #4;
    RST_N = 1'b0;
    resets++;
    fallen = $realtime;

    #0.1;
    while ($realtime - fallen < 31.0) begin
      check_lines(19'd0, "in reset");
      if ($realtime - fallen >= SETTLED_NS)
        check_output(0, "in reset");
      #1;
    end
    RST_N = 1'b1;

    #0.1;
    check_reset_state("just after reset");
    if (stop_clock) begin
      #2;
      check_reset_state("after reset, clock held high");
      hold_high = 1'b0;
    end

    // the first code sampled after reset must not reach the output before the falling edge
    @(posedge CLK);
    #(HALF_PERIOD_NS - 0.1);
    check_output(0, "first cycle after reset");
  endtask

  initial begin
    integer seed;

    for (int pass = 0; pass < 2; pass++) begin
      start_range(pass == 0);

      for (int code = 0; code < 256; code++)
        apply(code);
      pulse_reset(1'b1, 1'b0);

      seed = RANDOM_SEED;
      repeat (RANDOM_CODES)
        apply($random(seed));
      pulse_reset(1'b0, 1'b0);

      for (int step = 0; step < STEP_CODES; step++)
        apply(step % 2 ? 8'd255 : 8'd0);
      pulse_reset(1'b1, 1'b1);

      for (int step = 0; step < STEP_CODES; step++)
        apply(step % 2 ? 8'd0 : 8'd255);
      repeat (2) @(negedge CLK);
    end
    sampling = 1'b0;
    repeat (2) @(negedge CLK);

    // a reset can cut short the two codes in flight, and nothing else
    if (output_checks + cut_by_reset != samples || output_checks < applied - 2 * pulses)
      fail($sformatf("%0d codes applied and %0d sampled, but only %0d outputs checked",
                     applied, samples, output_checks));

    $display("checked %0d sampled codes, %0d cut short by reset", output_checks, cut_by_reset);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
