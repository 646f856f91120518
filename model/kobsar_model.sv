// Real-number model of the kobsar analog path around the sar_ctrl RTL.

`timescale 1ns / 1ps

module kobsar_analog (
    input  real        vin,                  // differential input, V
    input  logic       clk,
    input  logic       trk1,
    input  logic [3:0] up1,
    input  logic [3:0] dn1,
    input  logic       cmp1,
    input  logic       rst_amp,
    input  logic       trk2,
    input  logic [5:0] up2,
    input  logic [5:0] dn2,
    input  logic       cmp2,
    output logic       dec1,
    output logic       dec2
);

  localparam real Vref = 0.8;                // vrefp - vrefn
  localparam int  Draw = 1000000;            // $dist_normal takes integers: draw in millionths of sigma

  // PARAMETERS
  // Ideal values. Capacitors are in fF, so that values read from a netlist can be given as they are.
  real gain          = 8.0;
  real tau_ns        = 0.0;                  // 0 settles completely
  real amp_offset_mv = 0.0;                  // at the amplifier output
  real amp_noise_mv  = 0.0;                  // rms, at the amplifier output
  real cmp1_offset_mv = 0.0;                 // at the comparator input
  real cmp1_noise_mv  = 0.0;
  real cmp2_offset_mv = 0.0;
  real cmp2_noise_mv  = 0.0;
  real ktc1_uv = 0.0;                        // rms, on the sampled input
  real ktc2_uv = 0.0;                        // rms, on the sampled amplifier output

  real c1_ff [4] = '{62.5, 125.0, 250.0, 500.0};
  real c1_total_ff = 1000.0;                 // dummy unit included
  real c1_parasitic_ff = 0.0;                // top plate, Cf included
  real c2_ff [6] = '{5.0, 10.0, 20.0, 40.0, 80.0, 160.0};
  real c2_total_ff = 320.0;
  real c2_parasitic_ff = 0.0;
  real dac2_scale = 1.0;                     // stage-2 DAC as the comparator sees it at its strobe

  int noise = 0;
  int seed = 1;

  task automatic read_real(input string name, inout real value);
    string text, rest;
    real parsed;
    if (!$value$plusargs({name, "=%s"}, text)) return;
    if ($sscanf(text, "%f%s", parsed, rest) != 1) $fatal(1, "model: +%s=%s is not a number", name, text);
    value = parsed;
  endtask

  task automatic read_int(input string name, inout int value);
    string text, rest;
    int parsed;
    if (!$value$plusargs({name, "=%s"}, text)) return;
    if ($sscanf(text, "%d%s", parsed, rest) != 1) $fatal(1, "model: +%s=%s is not an integer", name, text);
    value = parsed;
  endtask

  initial begin
    read_real("gain", gain);
    read_real("tau_ns", tau_ns);
    read_real("amp_offset_mv", amp_offset_mv);
    read_real("amp_noise_mv", amp_noise_mv);
    read_real("cmp1_offset_mv", cmp1_offset_mv);
    read_real("cmp1_noise_mv", cmp1_noise_mv);
    read_real("cmp2_offset_mv", cmp2_offset_mv);
    read_real("cmp2_noise_mv", cmp2_noise_mv);
    read_real("ktc1_uv", ktc1_uv);
    read_real("ktc2_uv", ktc2_uv);
    for (int k = 0; k < 4; k++) read_real($sformatf("c1_%0d_ff", k), c1_ff[k]);
    read_real("c1_total_ff", c1_total_ff);
    read_real("c1_parasitic_ff", c1_parasitic_ff);
    for (int k = 0; k < 6; k++) read_real($sformatf("c2_%0d_ff", k), c2_ff[k]);
    read_real("c2_total_ff", c2_total_ff);
    read_real("c2_parasitic_ff", c2_parasitic_ff);
    read_real("dac2_scale", dac2_scale);
    read_int("noise", noise);
    read_int("seed", seed);
    if (noise != 0 && noise != 1) $fatal(1, "model: +noise=%0d, expected 0 or 1", noise);
  end

  task automatic report;
    $display("model parameters: gain %g, tau_ns %g, amp_offset_mv %g, amp_noise_mv %g, cmp1_offset_mv %g, cmp1_noise_mv %g, cmp2_offset_mv %g, cmp2_noise_mv %g, ktc1_uv %g, ktc2_uv %g",
             gain, tau_ns, amp_offset_mv, amp_noise_mv, cmp1_offset_mv, cmp1_noise_mv, cmp2_offset_mv, cmp2_noise_mv, ktc1_uv, ktc2_uv);
    $display("model capacitors: c1 %g %g %g %g of %g fF, parasitic %g fF; c2 %g %g %g %g %g %g of %g fF, parasitic %g fF, scale %g; noise %0d, seed %0d",
             c1_ff[3], c1_ff[2], c1_ff[1], c1_ff[0], c1_total_ff, c1_parasitic_ff,
             c2_ff[5], c2_ff[4], c2_ff[3], c2_ff[2], c2_ff[1], c2_ff[0], c2_total_ff, c2_parasitic_ff, dac2_scale, noise, seed);
  endtask

  // EQUATIONS
  function automatic real gaussian(real sigma);
    if (noise == 0) return 0.0;
    return sigma * $dist_normal(seed, 0, Draw) / Draw;
  endfunction

  // +1 for a bottom plate at vrefp, -1 at vrefn, 0 at vcm
  function automatic real side(logic up, logic dn);
    if (up === 1'b1 && dn === 1'b1) $error("model: a capacitor switched to both references at %0t", $realtime);
    return int'(up === 1'b1) - int'(dn === 1'b1);
  endfunction

  function automatic real dac1;
    real sum = 0.0;
    for (int k = 0; k < 4; k++) sum += c1_ff[k] / c1_total_ff * side(up1[k], dn1[k]);
    return Vref * sum;
  endfunction

  function automatic real dac2;
    real sum = 0.0;
    for (int k = 0; k < 6; k++) sum += c2_ff[k] / c2_total_ff * side(up2[k], dn2[k]);
    return Vref * sum;
  endfunction

  function automatic real attenuation(real total_ff, real parasitic_ff);
    return total_ff / (total_ff + parasitic_ff);
  endfunction

  function automatic real settled(real time_ns);
    if (tau_ns <= 0.0) return 1.0;
    return 1.0 - $exp(-time_ns / tau_ns);
  endfunction

  // STAGE 1
  real vs1;                                  // sampled input
  real v_res1;

  always @(negedge trk1)
    if (trk1 === 1'b0) vs1 = vin + gaussian(ktc1_uv * 1.0e-6);

  always @(negedge clk)
    if (cmp1 === 1'b1) begin
      v_res1 = vs1 - dac1();
      dec1 <= v_res1 * attenuation(c1_total_ff, c1_parasitic_ff)
              + cmp1_offset_mv * 1.0e-3 + gaussian(cmp1_noise_mv * 1.0e-3) > 0.0;
    end

  // RESIDUE AMPLIFIER
  // While rst_amp is high the output is the offset alone.
  realtime amp_start = 0.0;
  logic    amplifying = 1'b0;
  real     v_amp;

  always @(rst_amp) begin
    amplifying = (rst_amp === 1'b0);
    amp_start  = $realtime;
  end

  function automatic real amplify;
    real settling = amplifying ? settled($realtime - amp_start) : 0.0;
    v_res1 = vs1 - dac1();
    return gain * v_res1 * settling + amp_offset_mv * 1.0e-3 + gaussian(amp_noise_mv * 1.0e-3);
  endfunction

  // STAGE 2
  real vs2;
  real v_res2;

  always @(negedge trk2)
    if (trk2 === 1'b0) begin
      v_amp = amplify();
      vs2   = v_amp + gaussian(ktc2_uv * 1.0e-6);
    end

  always @(negedge clk)
    if (cmp2 === 1'b1) begin
      v_res2 = vs2 - dac2_scale * dac2();
      dec2 <= v_res2 * attenuation(c2_total_ff, c2_parasitic_ff)
              + cmp2_offset_mv * 1.0e-3 + gaussian(cmp2_noise_mv * 1.0e-3) > 0.0;
    end

  initial begin
    dec1 = 1'b0;
    dec2 = 1'b0;
  end

endmodule

module kobsar_model (
    input  real        vin,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic [3:0] test_code,
    output logic [9:0] dout,
    output logic       dvalid
);

  logic       trk1, cmp1, rst_amp, trk2, cmp2;
  logic [3:0] up1, dn1;
  logic [5:0] up2, dn2;
  logic       dec1, dec2;

  sar_ctrl control (.*);

  kobsar_analog analog (.*);

endmodule
