module model_run;

  timeunit 1ns;
  timeprecision 1ps;

  parameter real TAU_NS = 0.0;
  parameter real DELAY_NS = 0.0;
  parameter real STEP_NS = 0.05;

  logic CLK = 1'b0;
  logic RST_N = 1'b0;
  logic DEM = 1'b0;
  logic RANGE;
  logic [7:0] CODE = 8'd0;
  real plus;
  real minus;

  odisyn_model #(.TAU_NS(TAU_NS), .DELAY_NS(DELAY_NS), .STEP_NS(STEP_NS)) dut (
    .CLK   (CLK),
    .RST_N (RST_N),
    .DEM   (DEM),
    .RANGE (RANGE),
    .CODE  (CODE),
    .IOUTP (plus),
    .IOUTN (minus)
  );

  always #10 CLK = ~CLK;

  string parameters;
  string schedule;
  string readings;
  string trace_file;
  int trace = 0;
  int sets;
  int range_high;
  int source;
  int sink;
  real current;
  real conductance;

  // the updates, one a line: code and DEM
  logic [7:0] codes [$];
  bit modes [$];

  task automatic read_schedule();
    int file;
    int code;
    int mode;
    file = $fopen(schedule, "r");
    if (file == 0)
      $fatal(1, "cannot read %s", schedule);
    while ($fscanf(file, "%d %d", code, mode) == 2) begin
      if (code < 0 || code > 255 || mode < 0 || mode > 1)
        $fatal(1, "%s: update %0d reads code %0d, DEM %0d", schedule, codes.size(), code, mode);
      codes.push_back(8'(code));
      modes.push_back(mode[0]);
    end
    if (!$feof(file))
      $fatal(1, "%s: unreadable after update %0d", schedule, codes.size());
    $fclose(file);
    if (codes.size() == 0)
      $fatal(1, "%s holds no update", schedule);
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", parameters) || !$value$plusargs("schedule=%s", schedule)
        || !$value$plusargs("readings=%s", readings) || !$value$plusargs("sets=%d", sets)
        || !$value$plusargs("range_high=%d", range_high))
      $fatal(1, "usage: +parameters=FILE +schedule=FILE +readings=FILE +sets=N +range_high=0|1");
    RANGE = range_high[0];
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace = $fopen(trace_file, "w");
      if (trace == 0)
        $fatal(1, "cannot write %s", trace_file);
    end
    read_schedule();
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

      // update u is set up at a falling edge, sampled 10 ns later, switched in at the next
      // falling edge and read 0.1 ns before the one after
      RST_N = 1'b0;
      @(negedge CLK);
      RST_N = 1'b1;
      CODE = codes[0];
      DEM = modes[0];
      for (int update = 0; update < codes.size(); update++) begin
        @(negedge CLK);
        if (update + 1 < codes.size()) begin
          CODE = codes[update + 1];
          DEM = modes[update + 1];
        end
        #19.9 $fdisplay(sink, "%0d %0d %0d %0d %.9e %.9e", set, update, codes[update], modes[update],
                        plus, minus);
      end
    end

    $fclose(sink);
    if (trace != 0)
      $fclose(trace);
    $finish;
  end

  // optional waveform: time, CLK and both outputs at every change of any of them
  always @(plus or minus or CLK)
    if (trace != 0)
      $fdisplay(trace, "%.3f %0d %.9e %.9e", $realtime, CLK, plus, minus);

endmodule
