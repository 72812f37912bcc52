// amber timed latch paths
module amber_dice_path (in, gate, out);
  input in;
  input gate;
  output out;
  wire data;

  amber_inv_1 stage1 (.A(in), .Y(data));
  amber_dice_1 stage2 (.D(data), .GATE(gate), .Q(out));
endmodule

module amber_dlatch_path (in, gate, out);
  input in;
  input gate;
  output out;
  wire data;

  amber_inv_1 stage1 (.A(in), .Y(data));
  amber_dlatch_1 stage2 (.D(data), .GATE(gate), .Q(out));
endmodule
