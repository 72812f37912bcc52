// latch transparent with gate high behind a NAND, for the mapping test
module amber_latched (gate, a, b, q);
  input gate, a, b;
  output q;
  reg q;
  always @*
    if (gate) q = ~(a & b);
endmodule
