// itrim_latch: behavioural model of the ECL D-latch with emitter-follower outputs.
// Transparent while CK is high: Q follows D; while CK is low Q holds.
// D/DN and CK/CKN are differential pairs (P then N); Q/QN are the collector outputs (L1),
// QE/QEN the same logic one emitter follower lower (L2). VBIAS, VCC and VEE are not modelled.
`timescale 1ps/1ps
module itrim_latch (D, DN, CK, CKN, Q, QN, QE, QEN);
  input D, DN, CK, CKN;
  output Q, QN, QE, QEN;
  reg q;
  always @(D or CK)
    if (CK) q = D;
  assign Q = q;
  assign QN = ~q;
  assign QE = q;
  assign QEN = ~q;
endmodule
