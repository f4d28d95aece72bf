// Behavioural model of itrim_latch, an ECL D-latch transparent while CK is high.
`timescale 1ps/1ps
// VBIAS, VCC and VEE are not modelled
module itrim_latch (D, DN, CK, CKN, Q, QN, QE, QEN);
  input D, DN, CK, CKN;    // DN and CKN unused, P side decides
  output Q, QN, QE, QEN;   // QE QEN are the follower copies (L2)
  reg q;
  always @(D or CK)
    if (CK) q = D;
  assign Q = q;
  assign QN = ~q;
  assign QE = q;
  assign QEN = ~q;
endmodule
