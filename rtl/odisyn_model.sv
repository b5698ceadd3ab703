module odisyn_model #(
  // output time constant and switching delay, settle bench on the extracted core at ss_1v14_0c
  parameter real TAU_NS = 1.203,
  parameter real DELAY_NS = 0.508,
  parameter real STEP_NS = 0.05
) (
  input  logic       CLK,
  input  logic       RST_N,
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

  // unit output conductance, extracted core at tt_1v20_27c
  // (signoff sim signoff/odisyn.toml model --corner tt_1v20_27c --samples 0 --at range_high=0,1)
  localparam real UNIT_CONDUCTANCE_HIGH = 0.1328e-9;
  localparam real UNIT_CONDUCTANCE_LOW = 0.01224e-9;

  // cell currents at 0 V out and output conductances, [RANGE][cell]; a bench may overwrite them
  real current [0:1][0:CELLS-1];
  real conductance [0:1][0:CELLS-1];

  function automatic int weight(int k);
    return k < 4 ? 1 << k : 16;
  endfunction

  initial
    for (int k = 0; k < CELLS; k++) begin
      current[1][k] = weight(k) * LSB_HIGH;
      current[0][k] = weight(k) * LSB_LOW;
      conductance[1][k] = weight(k) * UNIT_CONDUCTANCE_HIGH;
      conductance[0][k] = weight(k) * UNIT_CONDUCTANCE_LOW;
    end

  // register and decoder
  logic [CELLS-1:0] D;

  odisyn_logic logic_core (
    .CLK   (CLK),
    .RST_N (RST_N),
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

  // first-order settling of both outputs toward their static currents
  real approach;

  initial begin
    approach = 1.0 - $exp(-STEP_NS / TAU_NS);
    #0;
    IOUTP = side_current(switched, RANGE);
    IOUTN = side_current(~switched, RANGE);
    forever begin
      #(STEP_NS);
      IOUTP += (side_current(switched, RANGE) - IOUTP) * approach;
      IOUTN += (side_current(~switched, RANGE) - IOUTN) * approach;
    end
  end

endmodule
