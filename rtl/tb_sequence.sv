// Sequence testbench that checks every output of sar_ctrl in both halves of every cycle.

`timescale 1ns / 1ps

module tb_sequence;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_en = 1'b0;
  logic [3:0] test_code = 4'd0;
  logic       dec1 = 1'b0;
  logic       dec2 = 1'b0;

  logic       trk1, cmp1, rst_amp, trk2, cmp2, dvalid;
  logic [3:0] up1, dn1;
  logic [5:0] up2, dn2;
  logic [9:0] dout;

  sar_ctrl dut (.*);

  always #5 clk = !clk;

  // REFERENCE STATE
  int         cycle;
  int         frame;
  logic [3:0] code1 [0:199];                 // B1 of the sample taken in each frame
  logic       test1 [0:199];
  logic [6:0] code2 [0:199];                 // D2 converted in each frame
  logic [9:0] last_code;

  int failures = 0;
  int codes = 0;
  int clipped = 0;
  int boundaries = 0;

  function automatic logic [9:0] expected_code(logic [3:0] b1, logic [6:0] d2, logic test);
    int value;
    if (test) return {3'd0, d2};
    value = 32 * (2 * int'(b1) - 15) + int'(d2) + 448;
    if (value < 0) value = 0;
    if (value > 1023) value = 1023;
    return 10'(value);
  endfunction

  task automatic expect_bits(string name, logic [9:0] seen, logic [9:0] wanted);
    if (seen !== wanted) begin
      failures++;
      if (failures <= 20)
        $display("%0t ns frame %0d cycle %0d: %s = %b, expected %b",
                 $realtime, frame, cycle, name, seen, wanted);
    end
  endtask

  // EXPECTED OUTPUTS
  // half is 0 in the high half of the cycle and 1 in the low half.
  task automatic check(int half);
    logic [3:0] up1_want, dn1_want;
    logic [5:0] up2_want, dn2_want;
    up1_want = '0;
    dn1_want = '0;
    if (cycle >= 8)
      for (int k = 0; k < 4; k++)
        if (cycle >= 11 - k) begin
          up1_want[k] = code1[frame][k];
          dn1_want[k] = !code1[frame][k];
        end
    if (cycle == 0 && half == 0 && frame > 0) begin
      up1_want = code1[frame-1];
      dn1_want = ~code1[frame-1];
    end

    up2_want = '0;
    dn2_want = '0;
    if (cycle >= 1 && cycle <= 6)
      for (int k = 0; k < 6; k++)
        if (cycle >= 6 - k) begin
          up2_want[k] = code2[frame][k+1];
          dn2_want[k] = !code2[frame][k+1];
        end

    // The first cycle after reset keeps the reset state (stage 1 tracking, amplifier in
    // reset, stage-2 comparator off).
    if (frame == 0 && cycle == 0) begin
      expect_bits("trk1", trk1, 1'b1);
      expect_bits("rst_amp", rst_amp, 1'b1);
      expect_bits("cmp2", cmp2, 1'b0);
    end else begin
      expect_bits("trk1", trk1, (cycle == 0 && half == 1) || (cycle >= 1 && cycle <= 6));
      expect_bits("rst_amp", rst_amp, (cycle == 0 && half == 1) || (cycle >= 1 && cycle <= 11));
      expect_bits("cmp2", cmp2, cycle <= 6);
    end
    expect_bits("trk2", trk2, cycle >= 12);
    expect_bits("cmp1", cmp1, cycle >= 7 && cycle <= 10 && !test1[frame]);
    expect_bits("up1", up1, up1_want);
    expect_bits("dn1", dn1, dn1_want);
    expect_bits("up2", up2, up2_want);
    expect_bits("dn2", dn2, dn2_want);
    expect_bits("dvalid", dvalid, cycle == 7 && frame > 0);
    expect_bits("dout", dout, last_code);
  endtask

  task automatic check_reset;
    expect_bits("trk1", trk1, 1'b1);
    expect_bits("rst_amp", rst_amp, 1'b1);
    expect_bits("quiet", {trk2, cmp1, cmp2, dvalid, up1, dn1}, '0);
    expect_bits("up2", up2, '0);
    expect_bits("dn2", dn2, '0);
    expect_bits("dout", dout, '0);
  endtask

  // DECISION STIMULUS
  // Each frame plays random decisions, all ones or all zeros, so that both clip limits
  // are reached. Unknown and floating latch outputs must read as 0.
  int pattern;

  function automatic logic play();
    case (pattern)
      0: case ($urandom % 6)
           0: return 1'bx;
           1: return 1'bz;
           2, 3: return 1'b1;
           default: return 1'b0;
         endcase
      1: return 1'b1;
      default: return 1'b0;
    endcase
  endfunction

  // CLIP BOUNDARIES
  // B1 = 15 with D2 = 95 and 96, and B1 = 0 with D2 = 31 and 32, put the output on
  // either side of each clip limit. Frame f plays B1 and frame f + 1 plays D2.
  int plan_b1 [0:199];
  int plan_d2 [0:199];
  int boundary_b1 [0:3] = '{15, 15, 0, 0};
  int boundary_d2 [0:3] = '{95, 96, 31, 32};

  task automatic plan_boundaries(int first);
    for (int j = 0; j < 4; j++) begin
      plan_b1[first + 2 * j] = boundary_b1[j];
      plan_d2[first + 2 * j + 1] = boundary_d2[j];
    end
  endtask

  // FRAMES
  task automatic run(int frames, int test_from, int test_to, int first_boundary);
    cycle = 0;
    frame = 0;
    last_code = '0;
    for (int f = 0; f < 200; f++) begin
      code1[f] = '0;
      test1[f] = 1'b0;
      code2[f] = '0;
      plan_b1[f] = -1;
      plan_d2[f] = -1;
    end
    if (first_boundary >= 0) plan_boundaries(first_boundary);

    while (frame < frames) begin
      if (cycle == 0) pattern = $urandom % 4;
      #2.5 check(0);

      @(negedge clk);
      #2;
      // a decision played in cycle c is read at the edge that starts cycle c + 1
      dec1 = (plan_b1[frame] >= 0 && cycle >= 7 && cycle <= 10) ? plan_b1[frame][10-cycle] : play();
      dec2 = (plan_d2[frame] >= 0 && cycle <= 6) ? plan_d2[frame][6-cycle] : play();
      if (cycle == 3) test_en = (frame >= test_from) && (frame < test_to);
      if ($urandom % 3 == 0) test_code = 4'($urandom);
      #0.5 check(1);

      // the edge that ends this cycle reads what was played in its low half
      @(posedge clk);
      cycle = (cycle + 1) % 20;
      if (cycle == 0) begin
        frame++;
        test1[frame] = test1[frame-1];
      end

      if (cycle >= 1 && cycle <= 7)
        code2[frame][7-cycle] = (dec2 === 1'b1);

      if (cycle == 7) begin
        if (frame > 0) begin
          last_code = expected_code(code1[frame-1], code2[frame], test1[frame-1]);
          codes++;
          if (!test1[frame-1] && (last_code == 0 || last_code == 1023)) clipped++;
          if (plan_b1[frame-1] >= 0 && plan_d2[frame] >= 0) begin
            boundaries++;
            if (code1[frame-1] != 4'(plan_b1[frame-1]) || code2[frame] != 7'(plan_d2[frame])) begin
              failures++;
              $display("frame %0d: boundary frame played B1 = %0d, D2 = %0d", frame, code1[frame-1], code2[frame]);
            end
          end
        end
        test1[frame] = test_en;
      end

      if (cycle >= 8 && cycle <= 11)
        code1[frame][11-cycle] = test1[frame] ? test_code[11-cycle] : (dec1 === 1'b1);
    end
  endtask

  // Reset release is synchronised by two flops: the second rising edge after it
  // begins cycle 0.
  task automatic release_reset;
    #13.4 rst_n = 1'b1;
    @(posedge clk);
    @(posedge clk);
  endtask

  initial begin
    #3 rst_n = 1'b0;
    #1 check_reset();
    #20 check_reset();
    release_reset();
    run(60, 20, 30, 2);

    #4.3 rst_n = 1'b0;
    #0.5 check_reset();
    #10 check_reset();
    release_reset();
    run(40, 35, 38, -1);

    $display("codes = %0d", codes);
    $display("clipped = %0d", clipped);
    $display("boundaries = %0d", boundaries);
    if (boundaries != 4) begin
      failures++;
      $display("expected 4 boundary frames");
    end
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1);
    $finish;
  end

endmodule
