module odisyn_logic (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic [7:0]  CODE,
  output logic [18:0] D
);

  logic [7:0] code_q;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      code_q <= 8'd0;
    else
      code_q <= CODE;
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

  // unary cell k sits at row k / 4, column k % 4
  logic [14:0] unary;

  always_comb begin
    for (int k = 0; k < 15; k++)
      unary[k] = row_reached[k / 4 + 1] | (row_reached[k / 4] & column_reached[k % 4]);
  end

  assign D = {unary, code_q[3:0]};

endmodule
