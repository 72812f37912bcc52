// flip-flop with an active-low asynchronous reset behind some logic, for the mapping test
module amber_registered (clk, reset_b, a, b, c, q);
  input clk, reset_b, a, b, c;
  output q;
  reg q;
  always @(posedge clk or negedge reset_b)
    if (!reset_b) q <= 1'b0;
    else q <= (a & b) | ~c;
endmodule
