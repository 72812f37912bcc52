// amber timed path chain
module amber_chain (in, out);
  input in;
  output out;
  wire first;
  wire second;

  amber_inv_1 stage1 (.A(in), .Y(first));
  amber_nand2_1 stage2 (.A(first), .B(1'b1), .Y(second));
  amber_inv_4 stage3 (.A(second), .Y(out));
endmodule
