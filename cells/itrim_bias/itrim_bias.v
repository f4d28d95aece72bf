// Behavioural model of itrim_bias, the tail-current bias cell, which has no logic.
`timescale 1ps/1ps
// VBIAS, VCC and VEE are not modelled
module itrim_bias ();
endmodule
