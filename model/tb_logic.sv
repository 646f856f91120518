// Self-checking testbench of sar_ctrl around the ideal, noiseless kobsar model.

`timescale 1ns / 1ps

module tb_logic;

  localparam real Lsb = 1.6 / 1024;
  localparam int  Shown = 20;                // failures printed in full

  real        vin = 0.0;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_en = 1'b0;
  logic [3:0] test_code = 4'd0;
  logic [9:0] dout;
  logic       dvalid;

  kobsar_model converter (.*);

  always #5 clk = !clk;

  // EXPECTED CODES
  function automatic int ideal_code(real v);
    int code = $rtoi($floor(v / Lsb + 512.0));
    return (code < 0) ? 0 : (code > 1023) ? 1023 : code;
  endfunction

  // Raw stage-2 code of the residue left by a forced stage-1 code, amplified by 8.
  function automatic int raw_code(real v, logic [3:0] b1);
    real residue = v - 0.8 * (2 * int'(b1) - 15) / 16.0;
    int  code = $rtoi($floor(8.0 * residue / (1.6 / 128) + 64.0));
    return (code < 0) ? 0 : (code > 127) ? 127 : code;
  endfunction

  // Move an input that lies within a thousandth of an LSB of a transition.
  function automatic real clear_of_transition(real v);
    real position = v / Lsb - $floor(v / Lsb);
    return (position < 1.0e-3 || position > 1.0 - 1.0e-3) ? v + 0.01 * Lsb : v;
  endfunction

  int seed = 17;

  function automatic int unsigned draw;
    return $unsigned($random(seed));
  endfunction

  function automatic real uniform(real low, real high);
    return low + (high - low) * draw() / 4294967295.0;
  endfunction

  // SAMPLES
  // One entry for each sample taken and not yet checked.
  string pending_kind [$];
  real   pending_vin [$];
  logic  pending_test [$];
  int    pending_code [$];
  string kind = "reset";

  int failures = 0;
  int codes = 0;
  int test_codes = 0;
  int clipped = 0;
  int resets = 0;

  int         cycle = 0;
  int         frame = 0;                     // frames since the reset release
  logic [9:0] last_code = '0;

  task automatic fail(string text);
    failures++;
    if (failures <= Shown) $display("failure at %.1f ns, frame %0d cycle %0d: %s", $realtime, frame, cycle, text);
  endtask

  task automatic record_sample;
    pending_kind.push_back(kind);
    pending_vin.push_back(vin);
    pending_test.push_back(test_en);
    pending_code.push_back(test_en ? raw_code(vin, test_code) : ideal_code(vin));
  endtask

  task automatic drop_samples;
    pending_kind.delete();
    pending_vin.delete();
    pending_test.delete();
    pending_code.delete();
  endtask

  // OUTPUT CHECKS
  // dvalid and a new code come at the rising edge of cycle 7, for the sample taken one
  // frame earlier. The first frame after reset has no code.
  task automatic check_outputs;
    logic  valid_wanted = (cycle == 7) && (frame >= 1);
    string sample_kind;
    string mode;
    real   sample_vin;
    logic  sample_test;
    int    sample_code;

    if (dvalid !== valid_wanted) fail($sformatf("dvalid = %b, expected %b", dvalid, valid_wanted));

    if (valid_wanted) begin
      if (pending_code.size() == 0) begin
        fail("a code with no sample");
        return;
      end
      sample_kind = pending_kind.pop_front();
      sample_vin  = pending_vin.pop_front();
      sample_test = pending_test.pop_front();
      sample_code = pending_code.pop_front();
      codes++;
      if (sample_test) test_codes++;
      else if (sample_code == 0 || sample_code == 1023) clipped++;
      mode = sample_test ? " in test mode" : "";
      if (dout !== 10'(sample_code))
        fail($sformatf("%s sample at %.6f V%s gave %0d, expected %0d", sample_kind, sample_vin, mode, dout, sample_code));
      last_code = dout;
    end else if (dout !== last_code) begin
      fail($sformatf("dout = %0d changed outside cycle 7, last code %0d", dout, last_code));
    end
  endtask

  // FRAMES
  // A frame starts at the rising edge of cycle 0. The input and test_code are applied at
  // its falling edge, where stage 1 starts tracking, and held to the sampling edge of
  // cycle 7. Mode changes and resets are placed by half cycle (0 to 39).
  int   mode_half = -1;
  logic mode_value;
  int   reset_half = -1;

  task automatic convert(real v, logic [3:0] code = 4'd0);
    for (cycle = 0; cycle < 20; cycle++) begin
      #2.5;
      if (mode_half == 2 * cycle) begin
        test_en   = mode_value;
        mode_half = -1;
      end
      if (reset_half == 2 * cycle) begin
        rst_n = 1'b0;
        reset_half = -1;
        return;
      end

      @(negedge clk);
      check_outputs();
      if (cycle == 0) begin
        vin       = v;
        test_code = code;
      end
      #1.5;
      if (mode_half == 2 * cycle + 1) begin
        test_en   = mode_value;
        mode_half = -1;
      end
      if (reset_half == 2 * cycle + 1) begin
        rst_n = 1'b0;
        reset_half = -1;
        return;
      end

      @(posedge clk);
      if (cycle == 6) record_sample();
    end
    cycle = 0;
    frame++;
  endtask

  // RESET
  // Reset is held for two and a half cycles, with the outputs checked at once and before
  // the release. The second rising edge after the release starts cycle 0.
  task automatic restart;
    drop_samples();
    last_code = '0;
    #0.5;
    if (dout !== '0 || dvalid !== 1'b0) fail($sformatf("dout = %0d, dvalid = %b in reset", dout, dvalid));
    #24.3;
    if (dout !== '0 || dvalid !== 1'b0) fail($sformatf("dout = %0d, dvalid = %b in reset", dout, dvalid));
    rst_n = 1'b1;
    @(posedge clk);
    @(posedge clk);
    cycle = 0;
    frame = 0;
  endtask

  task automatic reset_in_frame(int half, real v, logic [3:0] code = 4'd0);
    reset_half = half;
    convert(v, code);
    resets++;
    restart();
  endtask

  // CASES
  real ends [5] = '{0.8 - 0.5 * Lsb, 0.8 + 0.5 * Lsb, 0.9, 1.0, 1.2};
  int  toggles [7] = '{13, 14, 12, 15, 1, 39, 20};

  initial begin
    real        v;
    int         near;
    logic [3:0] code;

    #2 rst_n = 1'b0;
    restart();

    // first samples after reset, then a ramp of 0.75 LSB steps past both ends
    kind = "first";
    convert(0.3001);
    convert(-0.6502);
    kind = "ramp";
    for (int k = 0; k < 1440; k++) convert((0.75 * k - 539.63) * Lsb);

    // both ends of the range, from half an LSB inside
    kind = "clip";
    foreach (ends[k]) begin
      convert(ends[k]);
      convert(-ends[k]);
    end

    // random inputs
    kind = "random";
    repeat (1000) convert(clear_of_transition(uniform(-0.85, 0.85)));

    // test mode entered and left at chosen half cycles, then at random ones; half the
    // forced codes lie next to the code that stage 1 would decide
    kind = "mode change";
    for (int k = 0; k < 300; k++) begin
      v    = clear_of_transition(uniform(-0.82, 0.82));
      near = $rtoi($floor(v / 0.1 + 8.0)) + int'(draw() % 3) - 1;
      code = (draw() % 2) ? 4'(draw()) : 4'((near < 0) ? 0 : (near > 15) ? 15 : near);
      if (k % 4 == 0) begin
        mode_value = !test_en;
        mode_half  = (k / 4 < $size(toggles)) ? toggles[k / 4] : int'(draw() % 40);
      end
      convert(v, code);
    end

    // reset in the middle of conversions: stage-1 decisions, stage-2 decisions, the
    // output cycle and the release of the stage-1 code, the last in test mode
    kind = "after reset";
    reset_in_frame(19, 0.2107);
    convert(-0.3203);
    convert(0.5504);
    reset_in_frame(6, -0.7105);
    convert(0.7806);
    convert(-0.0507);
    reset_in_frame(14, 0.0108);
    convert(0.1709);
    convert(-0.4210);
    test_en = 1'b1;
    reset_in_frame(1, 0.3311, 4'd9);
    convert(0.3312, 4'd10);
    convert(0.3313, 4'd11);
    test_en = 1'b0;
    convert(0.3314);
    convert(0.3315);

    // the last sample's code comes in the next frame
    kind = "flush";
    convert(0.0);
    if (pending_code.size() != 1) fail($sformatf("%0d samples left without a code", pending_code.size() - 1));

    $display("codes = %0d", codes);
    $display("test_codes = %0d", test_codes);
    $display("clipped = %0d", clipped);
    $display("resets = %0d", resets);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
