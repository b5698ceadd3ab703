module logic_bench;

  timeunit 1ns;
  timeprecision 1ps;

  import rotation::*;

  localparam real HALF_PERIOD_NS = 10.0;
  localparam real SETTLED_NS = 15.0;
  localparam real TOLERANCE_LSB = 0.5;
  localparam int RANDOM_CODES = 300;
  localparam int RANDOM_SEED = 20250;
  localparam int STEP_CODES = 40;
  localparam int SHOWN_FAILURES = 10;

  // DEM rotation
  localparam int DEM_SEED = 31337;
  localparam int DEM_TOGGLE_CODES = 23;
  // the model's cells have no output conductance, so the average of a held code is exact but for rounding
  localparam real AVERAGE_TOLERANCE_LSB = 1e-6;
  // zero-sum gradient over the unary cells, so their mean stays at 16 LSB
  localparam real MISMATCH_LSB_PER_CELL = 0.16;
  localparam real SPREAD_LSB = 1.0;

  logic CLK = 1'b0;
  logic RST_N = 1'b0;
  logic DEM = 1'b0;
  logic RANGE = 1'b1;
  logic [7:0] CODE = 8'd0;
  real IOUTP;
  real IOUTN;

  odisyn_model dut (
    .CLK   (CLK),
    .RST_N (RST_N),
    .DEM   (DEM),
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

  // reference rotation: the pointer of each sampled code and the count it advances the next one by
  int reference_pointer = 0;
  int reference_count = 0;

  always @(negedge RST_N) begin
    reference_pointer = 0;
    reference_count = 0;
  end

  // unary cell errors given to the model, in LSB
  bit mismatched = 1'b0;
  real unary_error_lsb [UNARY];

  initial
    foreach (unary_error_lsb[k])
      unary_error_lsb[k] = 0.0;

  function automatic real expected_difference(input logic [18:0] lines);
    real difference = 0.0;
    real size;
    for (int k = 0; k < 19; k++) begin
      size = k < 4 ? 2.0 ** k : 16.0 + unary_error_lsb[k - 4];
      difference += lines[k] ? size : -size;
    end
    return difference;
  endfunction

  function automatic real lsb_amps(input logic range_high);
    return range_high ? 1.5e-6 : 0.375e-6;
  endfunction

  function automatic real output_lsb();
    return (IOUTP - IOUTN) / lsb_amps(RANGE);
  endfunction

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN_FAILURES)
      $display("failed at %0.1f ns, range %b, dem %b: %s", $realtime, RANGE, DEM, what);
  endtask

  task automatic check_lines(input logic [18:0] expected, input string what);
    if (dut.logic_core.D !== expected)
      fail($sformatf("%s, D = %b, expected %b", what, dut.logic_core.D, expected));
  endtask

  task automatic check_output(input real expected_lsb, input string what);
    real measured_lsb;
    real error_lsb;
    measured_lsb = output_lsb();
    error_lsb = measured_lsb - expected_lsb;
    // written so that a NaN fails too
    if (!(error_lsb <= TOLERANCE_LSB && error_lsb >= -TOLERANCE_LSB))
      fail($sformatf("%s, I+ - I- = %0.3f LSB, expected %0.3f", what, measured_lsb, expected_lsb));
  endtask

  // every sampled code: D before the falling edge, output before the next falling edge
  int resets = 0;
  int samples = 0;
  int output_checks = 0;
  int cut_by_reset = 0;

  // I+ minus I- of each checked sample, by its index
  localparam int KEPT_SAMPLES = 8192;
  real measured [KEPT_SAMPLES];
  bit was_measured [KEPT_SAMPLES];
  int measured_through = -1;

  task automatic check_sample(input logic [7:0] code, input int pointer, input int index,
                              input int reset_count);
    logic [18:0] lines;
    lines = expected_lines(code, pointer);
    #(HALF_PERIOD_NS - 0.1);
    if (resets != reset_count) begin
      cut_by_reset++;
    end else begin
      check_lines(lines, $sformatf("code %0d sampled at pointer %0d", code, pointer));
      #(2 * HALF_PERIOD_NS);
      if (resets != reset_count) begin
        cut_by_reset++;
      end else begin
        output_checks++;
        check_output(expected_difference(lines), $sformatf("code %0d settled", code));
        if (index < KEPT_SAMPLES) begin
          measured[index] = output_lsb();
          was_measured[index] = 1'b1;
        end
        measured_through = index;
      end
    end
  endtask

  bit sampling = 1'b1;
  bit pointer_used [UNARY];

  always @(posedge CLK)
    if (RST_N === 1'b1) begin
      reference_pointer = next_pointer(DEM, reference_pointer, reference_count);
      reference_count = CODE[7:4];
      if (DEM)
        pointer_used[reference_pointer] = 1'b1;
      if (sampling) begin
        samples++;
        fork
          check_sample(CODE, reference_pointer, samples - 1, resets);
        join_none
      end
    end

  // stimulus
  int applied = 0;

  task automatic apply(input logic [7:0] code);
    @(negedge CLK);
    #(HALF_PERIOD_NS / 2);
    CODE = code;
    applied++;
  endtask

  task automatic apply_mode(input logic [7:0] code, input logic dem);
    @(negedge CLK);
    #(HALF_PERIOD_NS / 2);
    CODE = code;
    DEM = dem;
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
    check_output(-255.0, what);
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
        check_output(-255.0, "in reset");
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
    check_output(-255.0, "first cycle after reset");
  endtask

  // held codes: the average of 15 updates, and of one rotation period where that is shorter
  int averages_due = 0;
  int averages_checked = 0;

  function automatic int period(input int count);
    int divisor;
    int rest;
    int remainder;
    divisor = UNARY;
    rest = count;
    while (rest != 0) begin
      remainder = divisor % rest;
      divisor = rest;
      rest = remainder;
    end
    return UNARY / divisor;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic check_average(input logic [7:0] code, input int first, input int updates,
                               input bit cancels, input string what);
    real sum = 0.0;
    real spread = 0.0;
    real error_lsb;
    real ideal_lsb;
    ideal_lsb = 2.0 * code - 255.0;
    wait (measured_through >= first + UNARY - 1);
    for (int index = first; index < first + updates; index++) begin
      if (index >= KEPT_SAMPLES || !was_measured[index]) begin
        fail($sformatf("%s, code %0d: update %0d was not measured", what, code, index - first));
        return;
      end
      sum += measured[index];
      if (magnitude(measured[index] - ideal_lsb) > spread)
        spread = magnitude(measured[index] - ideal_lsb);
    end
    error_lsb = sum / updates - ideal_lsb;
    averages_checked++;

    if (cancels) begin
      if (!(magnitude(error_lsb) <= AVERAGE_TOLERANCE_LSB))
        fail($sformatf("%s, code %0d: average of %0d updates %0.4f LSB off (2 code - 255)",
                       what, code, updates, error_lsb));
    end else if (!(magnitude(error_lsb) > SPREAD_LSB)) begin
      fail($sformatf("%s, code %0d: average of %0d updates only %0.4f LSB off (2 code - 255)",
                     what, code, updates, error_lsb));
    end

    // with mismatch, single updates of a partial unary count stay off the ideal
    if (mismatched && code[7:4] != 0 && code[7:4] != UNARY && !(spread > SPREAD_LSB))
      fail($sformatf("%s, code %0d: single updates within %0.4f LSB of (2 code - 255)",
                     what, code, spread));
  endtask

  // the averages are queued and checked in order, each once its last update is measured
  int queued_codes [$];
  int queued_firsts [$];
  int queued_updates [$];
  bit queued_cancels [$];
  string queued_names [$];

  task automatic queue_average(input logic [7:0] code, input int first, input int updates,
                               input bit cancels, input string what);
    queued_codes.push_back(code);
    queued_firsts.push_back(first);
    queued_updates.push_back(updates);
    queued_cancels.push_back(cancels);
    queued_names.push_back(what);
    averages_due++;
  endtask

  int averages_started = 0;

  initial
    forever begin
      wait (averages_started < averages_due);
      averages_started++;
      check_average(queued_codes[0], queued_firsts[0], queued_updates[0], queued_cancels[0],
                    queued_names[0]);
      void'(queued_codes.pop_front());
      void'(queued_firsts.pop_front());
      void'(queued_updates.pop_front());
      void'(queued_cancels.pop_front());
      void'(queued_names.pop_front());
    end

  task automatic hold(input logic [7:0] code, input logic dem, input bit cancels, input string what);
    int first;
    apply_mode(code, dem);
    first = samples;
    repeat (UNARY - 1)
      apply(code);
    queue_average(code, first, UNARY, cancels, what);
    if (dem && period(code[7:4]) < UNARY)
      queue_average(code, first, period(code[7:4]), cancels, $sformatf("%s, one period", what));
  endtask

  // every unary count, each with a binary part of its own
  task automatic hold_every_count(input logic dem, input bit cancels, input string what);
    for (int count = 0; count <= UNARY; count++)
      hold(8'(16 * count + (7 * count + 3) % 16), dem, cancels, what);
  endtask

  task automatic set_mismatch(input bit on);
    mismatched = on;
    for (int k = 0; k < UNARY; k++) begin
      unary_error_lsb[k] = on ? MISMATCH_LSB_PER_CELL * (k - 7) : 0.0;
      for (int range_high = 0; range_high < 2; range_high++)
        dut.current[range_high][4 + k] = (16.0 + unary_error_lsb[k]) * lsb_amps(range_high);
    end
  endtask

  // Icarus does not advance a seed held in an automatic variable through $random(seed) in a
  // task argument, so the seed is kept here
  integer dem_seed;

  task automatic dem_checks();
    for (int code = 0; code < 256; code++)
      apply_mode(code, 1'b1);

    // DEM toggled in mid-stream, both ways
    dem_seed = DEM_SEED;
    for (int step = 0; step < RANDOM_CODES; step++)
      apply_mode($random(dem_seed), (step / DEM_TOGGLE_CODES) % 2 == 0);

    hold_every_count(1'b1, 1'b1, "held with DEM");

    // a reset in mid-rotation clears the pointer
    apply_mode(8'd117, 1'b1);
    apply(8'd150);
    @(posedge CLK);
    #1;
    if (reference_pointer == 0)
      fail("the reset in mid-rotation starts from pointer 0");
    pulse_reset(1'b0, 1'b0);
    repeat (STEP_CODES)
      apply($random(dem_seed));
    DEM = 1'b0;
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

      dem_checks();

      // a unary mismatch: DEM cancels it in the average, the plain thermometer does not
      if (pass == 0) begin
        set_mismatch(1'b1);
        hold_every_count(1'b1, 1'b1, "held with DEM and mismatch");
        hold(8'd127, 1'b0, 1'b0, "held without DEM, with mismatch");
        hold(8'd200, 1'b0, 1'b0, "held without DEM, with mismatch");
        apply_mode(8'd0, 1'b0);
        repeat (3) @(negedge CLK);
        set_mismatch(1'b0);
      end
      repeat (2) @(negedge CLK);
    end
    sampling = 1'b0;
    repeat (2) @(negedge CLK);

    // a reset can cut short the two codes in flight, and nothing else
    if (output_checks + cut_by_reset != samples || output_checks < applied - 2 * pulses)
      fail($sformatf("%0d codes applied and %0d sampled, but only %0d outputs checked",
                     applied, samples, output_checks));
    foreach (pointer_used[pointer])
      if (!pointer_used[pointer])
        fail($sformatf("no code was sampled at pointer %0d", pointer));
    if (averages_checked != averages_due)
      fail($sformatf("%0d averages of held codes due, %0d checked", averages_due, averages_checked));

    $display("checked %0d sampled codes, %0d cut short by reset", output_checks, cut_by_reset);
    $display("checked %0d averages of held codes", averages_checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
