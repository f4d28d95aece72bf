// Single-ended D register, the smallest design dfflibmap must map.
module yosys_register (input clk, input d, output reg q);
  always @(posedge clk) q <= d;
endmodule
