// Reset testbench that fails on any unknown output bit of sar_ctrl after reset.

`timescale 1ns / 1ps

module tb_reset;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_en = 1'b0;
  logic [3:0] test_code = 4'd0;
  logic       dec1 = 1'bx;
  logic       dec2 = 1'bx;

  logic       trk1, cmp1, rst_amp, trk2, cmp2, dvalid;
  logic [3:0] up1, dn1;
  logic [5:0] up2, dn2;
  logic [9:0] dout;

  sar_ctrl dut (.*);

  always #5 clk = !clk;

  // OUTPUT WATCH
  localparam int Width = 45;

  logic [Width-1:0] outputs;
  logic [Width-1:0] seen_unknown = '0;
  logic             watching = 1'b0;

  assign outputs = {trk1, up1, dn1, cmp1, rst_amp, trk2, up2, dn2, cmp2, dout, dvalid};

  // Sample four times a half period so that every phase of the frame is looked at.
  always #1.25
    if (watching)
      for (int k = 0; k < Width; k++)
        if ($isunknown(outputs[k]) && !seen_unknown[k]) begin
          seen_unknown[k] = 1'b1;
          $display("unknown output bit %0d at %0t ns: %b", k, $realtime, outputs);
        end

  // DECISION STIMULUS
  // The latch outputs include X and Z, as a bridge gives for a mid-level input.
  function automatic logic pick(input int value);
    case (value % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  always @(negedge clk) begin
    #2;
    dec1 = pick($urandom % 4);
    dec2 = pick($urandom % 4);
  end

  // SEQUENCE
  int unknowns;

  initial begin
    #2 rst_n = 1'b0;
    #0.1 watching = 1'b1;
    #45 rst_n = 1'b1;

    // normal frames, then test frames with a changing code
    repeat (60) @(posedge clk);
    #3.3 test_en = 1'b1;
    repeat (80) begin
      @(posedge clk);
      #4.1 test_code = 4'($urandom);
    end
    #1.7 test_en = 1'b0;

    // reset again in the middle of a frame
    repeat (37) @(posedge clk);
    #6.2 rst_n = 1'b0;
    #23 rst_n = 1'b1;
    repeat (90) @(posedge clk);

    unknowns = $countones(seen_unknown);
    $display("unknowns = %0d", unknowns);
    if (unknowns != 0) $fatal(1);
    $finish;
  end

endmodule
