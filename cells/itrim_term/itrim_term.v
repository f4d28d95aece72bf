// Behavioural model of itrim_term, a differential load and termination with no logic.
`timescale 1ps/1ps
// P and N are loads on the line, VBIAS, VCC and VEE are not modelled
module itrim_term (P, N);
  input P, N;
endmodule
