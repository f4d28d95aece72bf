// First slice of the itrim_demo demonstrator.
module itrim_demo (
  input  CK, CKN,                                     // L2, from outside until the itrim_buf tree exists
  input  D0, DN0, D1, DN1, D2, DN2, D3, DN3,          // L1
  output QE0, QEN0, QE1, QEN1, QE2, QEN2, QE3, QEN3,  // L2
  output TQE, TQEN,                                   // L2, trigger output
  inout  VCC, VEE                                     // reach every cell by its rails
);
  wire tm, tmn, ts, tsn;
  wire vbias0, vbias1;                                // VBIAS tracks of rows 0 and 1

  // BIAS
  // Each row has its own VBIAS net and bias cell, because two bias cells on one net do not
  // share the load. The one set higher takes all of it and the other's beta helper turns off.
  itrim_bias u_bias0 (.VBIAS(vbias0));
  itrim_bias u_bias1 (.VBIAS(vbias1));

  // TERMINATIONS
  // 50 ohm a side to VCC, on L1 data pairs only. On CK CKN they would pull the L2 clock to
  // L1, where the tail sources see 1.8 V (design review E1).
  itrim_term u_term0 (.P(D0), .N(DN0), .VBIAS(vbias0));
  itrim_term u_term1 (.P(D2), .N(DN2), .VBIAS(vbias1));

  // TRIGGER DIVIDER
  // u_trig_m has its clock pins twisted, so it is transparent while CK is low. It takes the
  // slave's inverted output, so u_trig_s toggles on every rising edge of CK.
  itrim_latch u_trig_m (.D(tsn), .DN(ts), .CK(CKN), .CKN(CK), .Q(tm), .QN(tmn),
                        .QE(), .QEN(), .VBIAS(vbias0));
  itrim_latch u_trig_s (.D(tm), .DN(tmn), .CK(CK), .CKN(CKN), .Q(ts), .QN(tsn),
                        .QE(TQE), .QEN(TQEN), .VBIAS(vbias1));

  // RETIMING DFFS
  itrim_dff u_rt0 (.D(D0), .DN(DN0), .CK(CK), .CKN(CKN), .Q(), .QN(), .QE(QE0), .QEN(QEN0), .VBIAS(vbias0));
  itrim_dff u_rt1 (.D(D1), .DN(DN1), .CK(CK), .CKN(CKN), .Q(), .QN(), .QE(QE1), .QEN(QEN1), .VBIAS(vbias0));
  itrim_dff u_rt2 (.D(D2), .DN(DN2), .CK(CK), .CKN(CKN), .Q(), .QN(), .QE(QE2), .QEN(QEN2), .VBIAS(vbias1));
  itrim_dff u_rt3 (.D(D3), .DN(DN3), .CK(CK), .CKN(CKN), .Q(), .QN(), .QE(QE3), .QEN(QEN3), .VBIAS(vbias1));
endmodule
