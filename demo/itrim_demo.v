// itrim_demo: the demonstrator of the Itrim library (architecture, section 4), first slice.
// Structural netlist, written from the cell list; it grows into the demonstrator's.
//   - Trigger: a divide-by-two of two itrim_latch. u_trig_m is transparent while CK is low
//     (its clock pins twisted), u_trig_s while CK is high; u_trig_m takes the slave's
//     inverted output, so the slave toggles on every rising edge of CK. TQE TQEN are the
//     slave's follower outputs (L2).
//   - Retiming: four itrim_dff. D DN come from block pins (L1), CK CKN from the block's
//     clock pins (L2) until the itrim_buf clock tree exists; QE QEN go to block pins (L2).
//   - VBIAS is one net for the block, fed from outside until itrim_bias exists.
// Each differential pair is P then N. VCC and VEE reach every cell by its rails.
module itrim_demo (
  input  CK, CKN,
  input  D0, DN0, D1, DN1, D2, DN2, D3, DN3,
  output QE0, QEN0, QE1, QEN1, QE2, QEN2, QE3, QEN3,
  output TQE, TQEN,
  input  VBIAS,
  inout  VCC, VEE
);
  wire tm, tmn, ts, tsn;

  itrim_latch u_trig_m (.D(tsn), .DN(ts), .CK(CKN), .CKN(CK), .Q(tm), .QN(tmn),
                        .QE(), .QEN(), .VBIAS(VBIAS));
  itrim_latch u_trig_s (.D(tm), .DN(tmn), .CK(CK), .CKN(CKN), .Q(ts), .QN(tsn),
                        .QE(TQE), .QEN(TQEN), .VBIAS(VBIAS));

  itrim_dff u_rt0 (.D(D0), .DN(DN0), .CK(CK), .CKN(CKN), .Q(), .QN(), .QE(QE0), .QEN(QEN0), .VBIAS(VBIAS));
  itrim_dff u_rt1 (.D(D1), .DN(DN1), .CK(CK), .CKN(CKN), .Q(), .QN(), .QE(QE1), .QEN(QEN1), .VBIAS(VBIAS));
  itrim_dff u_rt2 (.D(D2), .DN(DN2), .CK(CK), .CKN(CKN), .Q(), .QN(), .QE(QE2), .QEN(QEN2), .VBIAS(VBIAS));
  itrim_dff u_rt3 (.D(D3), .DN(DN3), .CK(CK), .CKN(CKN), .Q(), .QN(), .QE(QE3), .QEN(QEN3), .VBIAS(VBIAS));
endmodule
