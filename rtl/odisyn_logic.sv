module odisyn_logic (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        DEM,
  input  logic [7:0]  CODE,
  output logic [18:0] D
);

  // the code and the rotation pointer it is switched with, p from 0 to 14
  logic [7:0] code_q;
  logic [3:0] pointer_q;
  logic [4:0] pointer_sum;
  logic [3:0] pointer_next;

  // p advances by the unary count it has just switched, mod 15; DEM at 0 holds it at 0
  assign pointer_sum  = {1'b0, pointer_q} + {1'b0, code_q[7:4]};
  assign pointer_next = pointer_sum >= 5'd15 ? 4'(pointer_sum - 5'd15) : pointer_sum[3:0];

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      code_q    <= 8'd0;
      pointer_q <= 4'd0;
    end else begin
      code_q    <= CODE;
      pointer_q <= DEM ? pointer_next : 4'd0;
    end
  end

  // row and column thermometers
  logic [2:0] row_code;
  logic [2:0] column_code;
  logic [4:0] row_reached;
  logic [3:0] column_reached;

  assign row_code    = {1'b0, code_q[7:6]};
  assign column_code = {1'b0, code_q[5:4]};

  always_comb begin
    for (int r = 0; r < 5; r++)
      row_reached[r] = row_code >= 3'(r);
    for (int c = 0; c < 4; c++)
      column_reached[c] = column_code > 3'(c);
  end

  // thermometer line k sits at row k / 4, column k % 4
  logic [14:0] thermometer;

  always_comb begin
    for (int k = 0; k < 15; k++)
      thermometer[k] = row_reached[k / 4 + 1] | (row_reached[k / 4] & column_reached[k % 4]);
  end

  // unary cell k takes thermometer line (k - p) mod 15, rotated in one stage for each bit of p
  function automatic logic [14:0] rotated(input logic [14:0] lines, input int by);
    return (lines << by) | (lines >> (15 - by));
  endfunction

  logic [14:0] by_one;
  logic [14:0] by_two;
  logic [14:0] by_four;
  logic [14:0] unary;

  assign by_one  = pointer_q[0] ? rotated(thermometer, 1) : thermometer;
  assign by_two  = pointer_q[1] ? rotated(by_one, 2) : by_one;
  assign by_four = pointer_q[2] ? rotated(by_two, 4) : by_two;
  assign unary   = pointer_q[3] ? rotated(by_four, 8) : by_four;

  assign D = {unary, code_q[3:0]};

endmodule
