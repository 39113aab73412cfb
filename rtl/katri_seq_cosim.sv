`timescale 1ns/10ps

// Katri sequencer on vector ports, for ngspice d_cosim through Icarus.
// Icarus cannot step back when ngspice rejects a time step, and the bridge reports a time
// reversal when ngspice backs up by more than one Icarus tick after Icarus has advanced. At a
// 1 ps precision a 2.9 ps back-up at 32 us of func at ss_cold ended that run with an error. A
// 10 ps tick is still far below the 1 ns edges and 62.5 ns clock of the logic.
module katri_seq_cosim (
  input  wire [13:0] in_vec,   // {D[9:0], UPD, PD, RST_N, CLK}
  output wire [14:0] out_vec,  // {hclr, READY, en, msel[1:0], arm, step, selb, trk, outb, outa, botb, bota, topb, topa}
  output wire [16:0] row_vec,
  output wire [15:0] col_vec
);

  // The Icarus bridge carries at most 32 bits a port, so the taps leave on two ports of their own.
  katri_seq sequencer (
    .CLK   (in_vec[0]),
    .RST_N (in_vec[1]),
    .PD    (in_vec[2]),
    .UPD   (in_vec[3]),
    .D     (in_vec[13:4]),
    .row   (row_vec),
    .col   (col_vec),
    .topa  (out_vec[0]),
    .topb  (out_vec[1]),
    .bota  (out_vec[2]),
    .botb  (out_vec[3]),
    .outa  (out_vec[4]),
    .outb  (out_vec[5]),
    .trk   (out_vec[6]),
    .selb  (out_vec[7]),
    .step  (out_vec[8]),
    .arm   (out_vec[9]),
    .msel  (out_vec[11:10]),
    .en    (out_vec[12]),
    .READY (out_vec[13]),
    .hclr  (out_vec[14])
  );

endmodule
