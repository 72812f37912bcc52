// amber timed register path
module amber_register (clk, data, out);
  input clk;
  input data;
  output out;
  wire q;
  wire first;
  wire second;
  wire d;

  amber_dfrtp_1 launch (.CLK(clk), .D(data), .RESET_B(1'b1), .Q(q));
  amber_inv_1 stage1 (.A(q), .Y(first));
  amber_nand2_1 stage2 (.A(first), .B(1'b1), .Y(second));
  amber_inv_4 stage3 (.A(second), .Y(d));
  amber_dfrtp_1 capture (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(out));
endmodule
