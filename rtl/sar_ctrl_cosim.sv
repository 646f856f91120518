// Conversion control packed into one input and one output vector for d_cosim.

`timescale 1ns / 1ps

module sar_ctrl_cosim (
    input  logic [8:0]  in,
    output logic [35:0] out
);

  sar_ctrl control (
      .clk       (in[8]),
      .rst_n     (in[7]),
      .test_en   (in[6]),
      .test_code (in[5:2]),
      .dec1      (in[1]),
      .dec2      (in[0]),
      .trk1      (out[35]),
      .up1       (out[34:31]),
      .dn1       (out[30:27]),
      .cmp1      (out[26]),
      .rst_amp   (out[25]),
      .trk2      (out[24]),
      .up2       (out[23:18]),
      .dn2       (out[17:12]),
      .cmp2      (out[11]),
      .dout      (out[10:1]),
      .dvalid    (out[0])
  );

endmodule
