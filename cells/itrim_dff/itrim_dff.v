// itrim_dff: behavioural model of the master-slave retiming DFF (two itrim_latch).
// Q takes D on the rising edge of CK. D/DN and CK/CKN are differential pairs (P then N);
// Q/QN are the slave's collector outputs (L1), QE/QEN the same logic one emitter follower
// lower (L2). VBIAS, VCC and VEE are not modelled.
`timescale 1ps/1ps
module itrim_dff (D, DN, CK, CKN, Q, QN, QE, QEN);
  input D, DN, CK, CKN;
  output Q, QN, QE, QEN;
  reg q;
  always @(posedge CK)
    q <= D;
  assign Q = q;
  assign QN = ~q;
  assign QE = q;
  assign QEN = ~q;
endmodule
