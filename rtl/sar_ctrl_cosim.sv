// Conversion control packed into vectors for d_cosim.

`timescale 1ns / 1ps

// The d_cosim bridge to Icarus carries at most 32 bits a port, so the 36 outputs are
// split in two ports. The instance still lists them as one run of nodes: switch[24]
// first, code[0] last.
module sar_ctrl_cosim (
    input  logic [8:0]  in,
    output logic [24:0] switch,
    output logic [10:0] code
);

  sar_ctrl control (
      .clk       (in[8]),
      .rst_n     (in[7]),
      .test_en   (in[6]),
      .test_code (in[5:2]),
      .dec1      (in[1]),
      .dec2      (in[0]),
      .trk1      (switch[24]),
      .up1       (switch[23:20]),
      .dn1       (switch[19:16]),
      .cmp1      (switch[15]),
      .rst_amp   (switch[14]),
      .trk2      (switch[13]),
      .up2       (switch[12:7]),
      .dn2       (switch[6:1]),
      .cmp2      (switch[0]),
      .dout      (code[10:1]),
      .dvalid    (code[0])
  );

endmodule
