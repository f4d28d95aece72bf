// Behavioural model of itrim_dff, a master-slave DFF that takes D on the rising CK edge.
`timescale 1ps/1ps
// VBIAS, VCC and VEE are not modelled
module itrim_dff (D, DN, CK, CKN, Q, QN, QE, QEN);
  input D, DN, CK, CKN;    // DN and CKN unused, P side decides
  output Q, QN, QE, QEN;   // QE QEN are the slave's follower copies (L2)
  reg q;
  always @(posedge CK)
    q <= D;
  assign Q = q;
  assign QN = ~q;
  assign QE = q;
  assign QEN = ~q;
endmodule
