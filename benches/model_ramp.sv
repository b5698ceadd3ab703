module model_ramp;

  timeunit 1ns;
  timeprecision 1ps;

  parameter real STEP_NS = 0.05;

  logic CLK = 1'b0;
  logic RST_N = 1'b0;
  logic RANGE;
  logic [7:0] CODE = 8'd0;
  real plus;
  real minus;

  odisyn_model #(.STEP_NS(STEP_NS)) dut (
    .CLK   (CLK),
    .RST_N (RST_N),
    .RANGE (RANGE),
    .CODE  (CODE),
    .IOUTP (plus),
    .IOUTN (minus)
  );

  always #10 CLK = ~CLK;

  string parameters;
  string readings;
  int sets;
  int range_high;
  int source;
  int sink;
  real current;
  real conductance;

  initial begin
    if (!$value$plusargs("parameters=%s", parameters) || !$value$plusargs("readings=%s", readings)
        || !$value$plusargs("sets=%d", sets) || !$value$plusargs("range_high=%d", range_high))
      $fatal(1, "usage: +parameters=FILE +readings=FILE +sets=N +range_high=0|1");
    RANGE = range_high[0];
    source = $fopen(parameters, "r");
    if (source == 0)
      $fatal(1, "cannot read %s", parameters);
    sink = $fopen(readings, "w");
    if (sink == 0)
      $fatal(1, "cannot write %s", readings);

    for (int set = 0; set < sets; set++) begin
      for (int k = 0; k < 19; k++) begin
        if ($fscanf(source, "%f %f", current, conductance) != 2)
          $fatal(1, "%s: set %0d, cell %0d unreadable", parameters, set, k);
        dut.current[range_high][k] = current;
        dut.conductance[range_high][k] = conductance;
      end

      // each code is sampled at t0, switched at t0 + 10 ns and read at t0 + 29.9 ns
      RST_N = 1'b0;
      @(negedge CLK) RST_N = 1'b1;
      for (int code = 0; code < 256; code++) begin
        CODE = 8'(code);
        @(posedge CLK);
        @(posedge CLK);
        #9.9 $fdisplay(sink, "%0d %0d %.9e %.9e", set, code, plus, minus);
        @(negedge CLK);
      end
    end

    $fclose(sink);
    $finish;
  end

endmodule
