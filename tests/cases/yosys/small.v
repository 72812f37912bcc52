// small combinational design for the mapping test
module amber_small (a, b, c, x, y);
  input a, b, c;
  output x, y;

  assign x = (a & b) | ~c;
  assign y = ~(a | b) & c;
endmodule
