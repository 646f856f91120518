// Conversion control of the two-stage SAR converter.

`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [3:0] test_code,
    input  logic       dec1,
    input  logic       dec2,
    output logic       trk1,
    output logic [3:0] up1,
    output logic [3:0] dn1,
    output logic       cmp1,
    output logic       rst_amp,
    output logic       trk2,
    output logic [5:0] up2,
    output logic [5:0] dn2,
    output logic       cmp2,
    output logic [9:0] dout,
    output logic       dvalid
);

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // CYCLE COUNT
  logic [4:0] cycle;
  logic [4:0] next_cycle;

  assign next_cycle = (cycle == 5'd19) ? 5'd0 : cycle + 5'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cycle <= 5'd0;
    else          cycle <= next_cycle;

  // DECISIONS
  // A mid-level or unknown latch output is taken as 0, so an X from the bridge never
  // reaches the capacitor controls.
  logic decision1;
  logic decision2;

  assign decision1 = (dec1 === 1'b1);
  assign decision2 = (dec2 === 1'b1);

  // SECOND HALF OF CYCLE 0
  // Falling-edge flop, high from the falling edge in cycle 0 to the falling edge in
  // cycle 1. It overlaps the rising-edge phase registers by half a period, so the
  // gates below switch one input at a time. Resets high to hold stage 1 in tracking.
  logic late0;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) late0 <= 1'b1;
    else          late0 <= (cycle == 5'd0);

  // PHASES
  logic track1_hold;                         // trk1 in cycles 1 to 6
  logic amp_reset_hold;                      // rst_amp in cycles 1 to 11

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      track1_hold    <= 1'b0;
      amp_reset_hold <= 1'b0;
      trk2           <= 1'b0;
      cmp2           <= 1'b0;
    end else begin
      track1_hold    <= (next_cycle >= 5'd1) && (next_cycle <= 5'd6);
      amp_reset_hold <= (next_cycle >= 5'd1) && (next_cycle <= 5'd11);
      trk2           <= (next_cycle >= 5'd12);
      cmp2           <= (next_cycle <= 5'd6);
    end

  assign trk1    = late0 | track1_hold;
  assign rst_amp = late0 | amp_reset_hold;

  // STAGE 1
  // The mode is taken once a sample, at the rising edge of cycle 7, and kept until the
  // same edge of the next frame, where the output code of that sample is formed.
  logic       test1;                         // sample converted with the forced code
  logic       test_next;
  logic [3:0] bits1;
  logic [3:0] code1;                         // B1, kept until the output edge
  logic [3:0] up1_hold;
  logic [3:0] dn1_hold;
  logic       primed;                        // a stage-1 code exists

  assign test_next = (next_cycle == 5'd7) ? test_en : test1;
  assign bits1     = test1 ? test_code : {4{decision1}};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      test1    <= 1'b0;
      cmp1     <= 1'b0;
      code1    <= 4'd0;
      up1_hold <= 4'd0;
      dn1_hold <= 4'd0;
      primed   <= 1'b0;
    end else begin
      test1 <= test_next;
      cmp1  <= (next_cycle >= 5'd7) && (next_cycle <= 5'd10) && !test_next;

      if (next_cycle == 5'd1) begin
        up1_hold <= 4'd0;
        dn1_hold <= 4'd0;
      end

      for (int k = 0; k < 4; k++)
        if (next_cycle == 5'd11 - 5'(k)) begin
          code1[k]    <= bits1[k];
          up1_hold[k] <= bits1[k];
          dn1_hold[k] <= !bits1[k];
        end

      if (next_cycle == 5'd11) primed <= 1'b1;
    end

  // The rising-edge registers clear at cycle 1; the gate moves the release of the
  // capacitors to the falling edge of cycle 0, together with the rise of trk1.
  assign up1 = up1_hold & {4{!late0}};
  assign dn1 = dn1_hold & {4{!late0}};

  // STAGE 2
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      up2 <= 6'd0;
      dn2 <= 6'd0;
    end else begin
      if (next_cycle == 5'd7) begin
        up2 <= 6'd0;
        dn2 <= 6'd0;
      end

      for (int k = 0; k < 6; k++)
        if (next_cycle == 5'd6 - 5'(k)) begin
          up2[k] <= decision2;
          dn2[k] <= !decision2;
        end
    end

  // OUTPUT CODE
  // D2 is taken from up2, which holds b6 to b1 up to the rising edge of cycle 7, and
  // from the last decision at that same edge. Dout = 32*S1 + D2 + 448 with
  // S1 = 2*B1 - 15, which is 64*B1 + D2 - 32 before clipping.
  logic [6:0]  code2;
  logic [10:0] sum;
  logic [9:0]  code;

  assign code2 = {up2, decision2};
  assign sum   = {code1, 6'd0} + {4'd0, code2};

  always_comb
    if (test1)                 code = {3'd0, code2};
    else if (sum < 11'd32)     code = 10'd0;
    else if (sum > 11'd1055)   code = 10'd1023;
    else                       code = 10'(sum - 11'd32);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      dout   <= 10'd0;
      dvalid <= 1'b0;
    end else begin
      dvalid <= (next_cycle == 5'd7) && primed;
      if ((next_cycle == 5'd7) && primed) dout <= code;
    end

endmodule
