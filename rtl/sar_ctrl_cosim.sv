// Conversion control packed into vectors for d_cosim, with a check of its launching edges.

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

  // LAUNCHING EDGES
  // The converter runs delay each output with XSPICE buffers whose rise and fall delays stand for
  // the clock edges that launch those transitions: trk1 and rst_amp rise on the falling edge and
  // fall on the rising edge, up1 and dn1 rise on the rising edge and fall on the falling edge, and
  // every other output moves on the rising edge only. The clock still stands at its new level when
  // an output moves, so a transition off this table stops the simulation.
  localparam logic [24:0] SET_ON_FALL   = 25'b1_0000_0000_0_1_0_000000_000000_0;
  localparam logic [24:0] CLEAR_ON_FALL = 25'b0_1111_1111_0_0_0_000000_000000_0;

  logic [24:0] switch_before;
  logic [10:0] code_before;
  logic [24:0] rose, fell, off_table;

  always @(switch or code) begin
    rose = switch & ~switch_before;
    fell = ~switch & switch_before;
    off_table = in[8] ? (rose & SET_ON_FALL) | (fell & CLEAR_ON_FALL)
                      : (rose & ~SET_ON_FALL) | (fell & ~CLEAR_ON_FALL);
    if (in[7] === 1'b1 && ((|off_table) === 1'b1 || (!in[8] && code !== code_before && ^code_before !== 1'bx)))
      $fatal(1, "sar_ctrl_cosim: outputs %b %b moved on an edge that their bridge delays do not cover",
             switch ^ switch_before, code ^ code_before);
    switch_before = switch;
    code_before   = code;
  end

endmodule
