// the benches' own DEM rotation, written apart from rtl/odisyn_logic.sv
package rotation;

  localparam int UNARY = 15;

  function automatic int next_pointer(input logic dem, input int pointer, input int count);
    return dem ? (pointer + count) % UNARY : 0;
  endfunction

  // the binary bits, and n unary lines from the pointer on, mod 15
  function automatic logic [18:0] expected_lines(input logic [7:0] code, input int pointer);
    logic [18:0] lines;
    lines = {15'd0, code[3:0]};
    for (int step = 0; step < code[7:4]; step++)
      lines[4 + (pointer + step) % UNARY] = 1'b1;
    return lines;
  endfunction

endpackage
