module odisyn_model #(
  // output time constant and switching delay; 0 gives the static levels at once
  parameter real TAU_NS = 0.0,
  parameter real DELAY_NS = 0.0,
  parameter real STEP_NS = 0.05
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       DEM,
  input  logic       RANGE,
  input  logic [7:0] CODE,
  output real        IOUTP,
  output real        IOUTN
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam int CELLS = 19;
  localparam real LOAD_OHM = 1.0e3;
  localparam real LSB_HIGH = 1.5e-6;
  localparam real LSB_LOW = 0.375e-6;

  // cell currents at 0 V out and output conductances, [RANGE][cell]; the nominal weights with
  // no conductance until a bench writes the measured ones
  real current [0:1][0:CELLS-1];
  real conductance [0:1][0:CELLS-1];

  function automatic int weight(int k);
    return k < 4 ? 1 << k : 16;
  endfunction

  initial
    for (int k = 0; k < CELLS; k++) begin
      current[1][k] = weight(k) * LSB_HIGH;
      current[0][k] = weight(k) * LSB_LOW;
      conductance[1][k] = 0.0;
      conductance[0][k] = 0.0;
    end

  // register and decoder
  logic [CELLS-1:0] D;

  odisyn_logic logic_core (
    .CLK   (CLK),
    .RST_N (RST_N),
    .DEM   (DEM),
    .CODE  (CODE),
    .D     (D)
  );

  // retiming latches, transparent while CLK or RST_N is low
  logic [CELLS-1:0] steer;

  always_latch
    if (!CLK || !RST_N)
      steer <= D;

  // the switches follow the latches after the delay
  logic [CELLS-1:0] switched;

  always @(steer)
    switched <= #(DELAY_NS) steer;

  // each cell gives I0 - G V into the load it is steered to, with V = R I:
  // I = sum(I0) / (1 + R sum(G)) on each side
  function automatic real side_current(logic [CELLS-1:0] on, logic range_high);
    real sources = 0.0;
    real conductances = 0.0;
    for (int k = 0; k < CELLS; k++)
      if (on[k]) begin
        sources += current[range_high][k];
        conductances += conductance[range_high][k];
      end
    return sources / (1.0 + LOAD_OHM * conductances);
  endfunction

  // first-order settling of both outputs toward their static currents, an exact step of the
  // exponential every STEP_NS
  real approach;

  initial begin
    approach = TAU_NS > 0.0 ? 1.0 - $exp(-STEP_NS / TAU_NS) : 1.0;
    #0;
    IOUTP = side_current(switched, RANGE);
    IOUTN = side_current(~switched, RANGE);
    forever
      if (TAU_NS > 0.0) begin
        #(STEP_NS);
        IOUTP += (side_current(switched, RANGE) - IOUTP) * approach;
        IOUTN += (side_current(~switched, RANGE) - IOUTN) * approach;
      end else begin
        // static levels follow each switch change; the clock edges also take up cell
        // parameters that a bench writes between runs
        @(switched or RANGE or CLK);
        IOUTP = side_current(switched, RANGE);
        IOUTN = side_current(~switched, RANGE);
      end
  end

endmodule
