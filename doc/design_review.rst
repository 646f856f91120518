Design review
=============

The plan was read against the specification by reviewers who had no part in it, each looking for
one kind of fault. Every finding below has a failing case that was worked through by hand or with a
small ngspice deck, the fix that went into the plan, and the bench or run that now covers it. A
second reading of the plan added the cases S1 and S2. The first converter was then reviewed on its
netlists, benches and scripts (C1 to C9), and the plan's sections on the model, the test mode and the
logic were read again (P1 to P7). Building the model found M1. The drawn amplifier, the model and the
logic were then reviewed with a timed clean-clone run, together with the plan for drawing the other
cells (T1 to T7, V1 to V5). Drawing bias, tgate, the comparator, the bootstrap and both arrays
answered T3, T5, V2, V3 and V4 and found D1. A power-up run of the whole converter found U1.
Findings whose fix is not built yet say so, and each has its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Stage 2 opens its top plates on the same edge on which the amplifier is reset and stage 1
       starts tracking. A reset 0.2 ns early moves a held residue of -394 mV to -186 mV, so an input
       of 0.7 mV converts as 529 instead of 512.
     - critical
     - Stage-2 top plates open on the rising edge of cycle 0, its gates after them; the reset, the
       Cf reset and stage-1 tracking start on the falling edge. The phase generator keeps 0.3 ns or
       more between steps. Comparator 1 is clocked only in cycles 7 to 10.
     - adc_dc prints guard_ns, from the stage-2 top-plate gate to the first gate that moves the
       residue (Cf switches, amplifier and Cf reset, stage-1 top-plate and input switches); own row
       guard of at least 0.3 ns at every corner. The phasegen bench times every step (C6).
   * - R2
     - A stage-1 DAC allowed half its LSB (50 mV) and a comparator at 8 mV sigma together overrun
       the one bit of redundancy. At +345 mV and ss_cold a wrong second bit leaves a -105 mV residue
       and codes 730 to 735 go missing.
     - major
     - The 50 mV are split: DAC 10 mV at each strobe, comparator offset 18 mV at three sigma,
       noise 3 mV, amplifier and stage-2 offsets 12 mV.
     - stage1, 30 mismatch samples at tt 1 mV past two transitions, prints residue_v against the
       +-0.8 V window and dac_error_mv at the strobes; stage1_corners does the same without
       mismatch at every corner. Own rows residue, dac1_error and their corner twins.
   * - R3
     - With only its outputs shorted, the amplifier's first stage rails in cycles 7 to 11 while the
       live top plates swing its inputs, and stage 2 idles at its last code, so the real step at
       cycle 12 is up to twice the one a bench from rest would show.
     - major
     - Both amplifier stages are held in reset outside amplification and stage 2 returns to vcm
       while idle.
     - amp_step replays cycles 7 to 19 from the reset state, from both full-scale codes.
   * - R4
     - High resistance and high MIM move a 20 MHz crossover to 16 MHz at ss_cold, so 0.1%
       settling takes 70 to 80 ns, and 86 ns at the slow-hot crossing.
     - major
     - Crossover of 20 MHz at ss_cold and slow-hot (27 MHz at tt), second pole at 2.2 times the
       crossover with the full load, 65 degrees at ff_hot, 60 ns settling target at ss_cold.
     - amp_step and amp_loop at every corner, and once at the crossings by ``make crossings``
       (doc/crossings.md), the slow-hot one among them.
   * - R5
     - The CMFB sees a feedback factor of 1. Steering half the first-stage current crosses at about
       100 MHz against a 43 MHz output pole, 23 degrees.
     - major
     - CM crossover 25 MHz or less at every corner; the CMFB steers an eighth of the load current.
     - amp_loop prints pm_cm_deg and fc_cm_mhz at every corner.
   * - R6
     - The 3 LSB row contains up to 0.5 LSB of quantization, and a 3 mV offset alone is 1.92 LSB.
       0.7 mV with 3 mV of offset, 1% gain error and a 0.5 LSB stage-2 DAC error converts 3.05 LSB
       off; the input at 603.1 mV sat 3.1 mV from its transition.
     - major
     - 2.0 LSB for everything but quantization: offset 1 mV, gain error 0.7% (open-loop 63 dB over
       +-0.4 V at ff_hot), stage-2 DAC 3 mV. The input 603.1 mV was replaced by 697.6 mV.
     - adc_dc at every corner; amp_gain at every corner as an own row, and amp_step's gain error
       as another (C3). 63 dB does not by itself hold the gain error to 0.7%: on the schematic it
       is 0.5 to 0.7%, on the extracted amplifier 2.3 to 2.6%, which stays listed as unmet.
   * - R7
     - A standard-threshold 1/0.15 and 2/0.15 gate measures 437 kOhm at 0.8 V and 2.96 MOhm at
       0.9 V at ss_cold, and every vcm switch, top-plate reset, amplifier short, Cf switch and
       stage-2 gate passes near 0.8 V.
     - critical
     - lvt devices for every mid-rail switch and both comparator input pairs.
     - switch_ron prints the tgate resistance at 0.8 V; own row at ss_cold. adc_dc at ss_cold.
   * - R8
     - The logic runs in d_cosim and draws nothing, so power_mw can pass at 1.4 mW while the IP
       draws 1.7 mW.
     - major
     - Transistor power 1.3 mW at tt and logic power 0.3 mW from the routed netlist as own rows,
       with a goal on their sum.
     - adc_dc power_mw at tt against 1.3 mW; the logic row waits for the flow.
   * - R9
     - Bridges and d_cosim default to 1 ns, so a switch moves about 3 ns into the 5 ns high phase
       and the DAC has 1 to 2 ns.
     - major
     - Bridge delays set to the logic's clock-to-output (0.3 to 0.6 ns), comparator clocks gated
       from the clock buffer, a 3.5 ns DAC window at ss_cold.
     - stage1_corners prints dac_error_mv at every corner, stage1 over 30 samples at tt;
       dac1_settle and dac2_settle hold each switch bank to its stage's error 3.5 ns after the
       request at every corner.
   * - R10
     - A constant-gm reference holds gm near 1/R, so its current is 0.64 of nominal at ss_cold and
       1.58 at ff_hot, and a +-25% current target fails at both.
     - minor
     - gm within +-12%, every block sized for -36% to +58% current.
     - bias_start prints i_ua and gm_us at every corner.
   * - R11
     - amp_loop had no DC path at the summing node, the model's agreement was taken against a
       transistor run with noise, adc_dc started before the bias settled, and a mid-level bridge
       output could reach the logic as X.
     - minor
     - A bench resistor far below crossover on the summing node, nominal model parameters with
       noise off, codes counted from 0.4 us, decisions read as ``=== 1'b1``.
     - The benches as described; sar_ctrl's reset test.
   * - R12
     - About 230 CPU minutes for CI: three converter runs each for the DC rows and the model's
       agreement, 30 offset samples and faults that rerun rows at every corner.
     - minor
     - adc_gain at tt only, planted faults aimed at short benches, converter runs first.
     - The per-bench times of a whole run are recorded in the README.
   * - S1
     - amp_step ends when its 80 ns limit does, so the last point is taken as the final value. An
       amplifier with a 15 ns time constant is 0.48% short at 80 ns, enters the band around that
       point at 77 ns and passes, while its true 0.1% time is 104 ns.
     - major
     - amp_step holds amplification for 300 ns, takes the final value there and fails when the
       output still moves in its last 20 ns. The 80 ns limit stays.
     - amp_step.
   * - S2
     - No row holds the routed logic to the 0.3 to 0.6 ns that the converter runs assume. Outputs
       2 ns after the clock at the slow corner pass the flow's slack, but shrink the DAC window at
       ss_cold from 3.5 to 2.1 ns, and stage 2 is then 20 mV off at the strobe.
     - major
     - The flow constrains the switch outputs and decision inputs of sar_ctrl to the bit-cycle
       budget, and the converter runs take their delays from routed timing at each corner (P5, P6).
     - Rows flow_setup, flow_hold and flow_violations; dac1_settle, dac2_settle and adc_dc at every
       corner with the routed delays.
   * - C1
     - Every leaf .sch was a six-column grid of devices with a label on every pin, typed out from a
       device list, so no input pair, load or feedback path could be read in xschem.
     - major
     - bias, bootstrap, clkbuf, phasegen, resamp, srlatch, strongarm and tgate are drawn by topology,
       each size's reason beside its device, and the .sch is the source that make netlists. The
       arrays cdac1, cdac2, dacsw1 and dacsw2 stay typed out by their generators.
     - Each drawn netlist was compared device by device and with netgen against the netlist typed
       out from the same device list, and matched. LVS of the drawn resamp against its schematic in
       signoff/analog.toml.
   * - C2
     - amp_step put four tgates on each stage-1 top plate where stage 1 has one, and drove the
       bottom plates from ideal sources. Behind the real stage 1 at ss_cold, one gate a side left
       0.14 mV of the last residue at the input and a gain error of 1.05%.
     - major
     - Stage 1 has four top-plate gates a side. amp_step replays two conversions of opposite sign
       behind the real stage 1, phase generator and clock buffer, with logic-level controls only.
       adc_dc orders its inputs across the range.
     - amp_step at every corner prints memory_mv (own row amp_memory, 0.15 mV) and settle_ns;
       adc_dc at every corner with the alternating inputs.
   * - C3
     - The open-loop gain missed 63 dB at the low-supply crossings: 58.9 dB at ff, 1.62 V, 110 C
       and 61.7 dB at ss, 1.62 V, 110 C.
     - major
     - Wider driver (120/1), longer sinks (176/4) and wider, longer first-stage loads (96/2). At ff,
       1.62 V, 110 C the row is still 0.6 dB short (doc/notes/resamp-gain-crossings.md).
     - amp_gain at every corner (own row, 63 dB); amp_step prints gain_error_pct against the 0.7%
       budget (own row amp_gain_error); both at the crossings in doc/crossings.md.
   * - C4
     - With the input alternating between 0.4 and 1.2 V at ff_hot, the boost capacitor's bottom
       plate dipped to -0.32 V and M5 saw 2.30 V gate to source.
     - minor
     - M2 now lets go of the bottom plate only once the cascode node has followed the gate up, and the
       cascode is lvt. The bottom plate dips to -0.05 V; edge overshoot still takes the largest device
       voltage to 2.05 V at ff_hot (doc/notes/bootstrap-release.md).
     - boot_ron prints vmax_v over track and hold at every corner; own row boot_stress, 1.98 V.
   * - C5
     - A NaN in a record was dropped by max() and masked errors; amp_gain never checked its sweep; the
       adc_codes tests passed a falling-edge read, half the latency and a late read;
       tb_sequence passed moved clip limits.
     - major
     - Every script rejects non-finite values; amp_gain needs each output 0.4 V either side of vcm;
       the adc_codes record holds each code only while dvalid is high and each input only near its
       sample time; tb_sequence plays B1 = 15 with D2 = 95 and 96 and B1 = 0 with D2 = 31 and 32.
     - pytest (tests/) and make logic-sequence; both moved clip limits were run against the bench
       once and each failed it.
   * - C6
     - No bench measured the phase generator's steps; its comment said 0.3 to 1 ns where ss_cold
       gave 1.24 ns, and with real loads amplification started before reset ended at ff_hot.
     - minor
     - Sized drivers for the amplifier phases, long-NMOS delay steps and equal stage-2 paths
       (doc/notes/phasegen-steps.md).
     - phasegen bench at every corner with the real stages as load; own rows phase_step (0.3 ns) and
       phase_step_max (1 ns).
   * - C7
     - boot_ron, dac1_settle and dac2_settle reached their operating point only through the
       transient fallback; logic_cosim ran nowhere.
     - minor
     - Floating top plates get 1 GOhm to vcm and the open bottom plates a defined start, as each
       deck says; logic_cosim counts its figures against the frame table.
     - The three decks at every corner; own row logic_cosim.
   * - C8
     - cmp_offset set the comparator plates with an ideal switch.
     - minor
     - The plates are set through the stage-2 top-plate tgates from a 50 ohm source.
     - cmp_offset, 30 samples at tt.
   * - C9
     - The vrefp PMOS and the vcm gate conducted together for 0.14 to 0.23 ns on every move from vcm,
       6 to 14 fC into vcm on each MSB move.
     - minor
     - Each reference gate opens only after both vcm gates are off (doc/notes/dacsw-break-before-make.md).
     - dac1_settle and dac2_settle print break_ns at every corner; own rows dac1_break and
       dac2_break of at least 0.05 ns.
   * - P1
     - One input reads the raw-code step only to a whole code, 1.6% against a 0.7% budget.
     - major
     - Step the input across one stage-2 code in 8 or more steps at each forced code.
     - adc_gain at tt (row mode_errors on the samples after each change of mode); tests of
       scripts/adc_gain.py; `make gain-corners` recorded ss_cold and ff_hot in doc/gain_corners.md.
   * - P2
     - dac1_settle and dac2_settle take their request from a bench edge and read the error at a
       fixed time, so a longer routed delay does not show.
     - major
     - Request at the routed delay through the drivers, error read at the strobe.
     - dac1_settle and dac2_settle with the real clock buffer and a comparator, the request at the
       routed rising-edge delay of the corner and the error read as the strobe starts; they also
       print the window. The stage-2 reference gates were resized for it
       (doc/notes/dacsw-break-before-make.md).
   * - P3
     - A model of gain, settling, offset and noise alone can miss the 1 LSB agreement, because the
       transistors show input-dependent error beyond the gain error.
     - major
     - Split the transistors' error into its stages first and give every term over 0.2 LSB a
       parameter.
     - doc/notes/model-error-split.md: the amplifier's gain and the stage-2 DAC scale as the
       comparator sees it (dac2_decision) are the two terms over 0.2 LSB. adc_dc at every corner
       prints each input's distance from the model's nearest transition beside agree_lsb.
   * - P4
     - Model parameters at nominal can use the whole 1 LSB of agreement at ss_cold.
     - minor
     - Parameters at the corner, without mismatch.
     - scripts/model_bench.py runs every block deck with the corner's header, which has mismatch
       off; adc_dc's agree_lsb at every corner.
   * - P5
     - The flow gives slow and fast timing only, so the typical bridge delay has no source.
     - minor
     - Typical from OpenSTA on the routed netlist with the typical Liberty.
     - spice/logic_timing.spice, written by flow/logic_timing.py from OpenSTA on the routed netlist
       at all three Liberty corners; adc_dc at tt uses the typical figures.
   * - P6
     - A trial route gives 1.6 to 1.7 ns from the rising edge to the switch outputs at the slow
       corner against the 0.6 ns that the converter runs assume, so each DAC has about 2.4 ns.
     - major
     - Logic budget 2.0 ns at the slow corner, the comparator strobe delayed so each DAC keeps 3.5 ns.
     - The flow's SDC (2.0 ns from the launching edge, falling-edge outputs from their own edge,
       decision inputs 8.8 ns after the rising edge); rows flow_setup, flow_hold and
       flow_violations; clkbuf delays the strobe (doc/notes/comparator-strobe-delay.md); dac1_settle,
       dac2_settle and adc_dc at every corner with the routed delays.
   * - P7
     - The trial route's own estimate of the logic's power is 0.36 mW against a 0.3 mW row.
     - minor
     - 1.1 mW for the transistors and 0.5 mW for the logic, the sum held to 1.6 mW.
     - Own rows power_transistors (1.1 mW) and logic_power (0.5 mW, routed netlist on the
       standard-cell SPICE), and a goal of 1.6 mW on their sum, at tt.
   * - M1
     - The error split for the model showed the stage-2 conversion reading the residue 1.5 to 3% large,
       enough to move a code by 1.4 LSB. A stage-2 deck found the comparator deciding as if the
       largest capacitor's step were 1.8% small, in both directions.
     - major
     - Not removed. The model carries it as dac2_scale, measured by the dac2_decision deck at each
       corner, and it partly cancels the amplifier's gain shortfall (doc/notes/model-error-split.md).
     - model_sndr and adc_dc's agree_lsb at every corner; adc_gain's inter-stage gain.
   * - T1
     - A clean-clone CI took 55 min on 8 cores and 380 CPU minutes, about 190 minutes on a machine of
       2 cores against its 120-minute limit. amp_step ran 15 times, the converter twice a corner,
       stage1's 30 samples took about 95 CPU minutes, and the load stood at 15 on 8 cores.
     - critical
     - KLU in every transient deck (the .noise decks keep the default solver). One converter run a
       corner serves the DC rows and the model's agreement (the adc_dc command bench). The model's
       amplifier figures come from a replay in the converter's own 80 ns window (amp_replay). stage1
       runs its first conversion from the settled bias, 425 ns instead of 665 ns. The phase bench
       steps at 20 ps at most, which moved its figures by under 1 ps. The circuit fault in resamp is
       aimed at amp_loop. Every bench runs one ngspice at a time, and the two configurations run one
       after the other on every core.
     - The clean-clone CI under ``/usr/bin/time -v``, with its CPU total, wall time and the CPU of
       each bench in the README; pending row ci-time while a figure misses.
   * - T2
     - resamp's settling item was listed as a fault of the command, while signoff gives a verdict on
       the schematic by its own rule as long as a cell of the bench is undrawn.
     - minor
     - signoff/analog.toml holds the locked pm_dm and pm_cm on amp_loop. While bias, tgate, cdac1
       and cdac2 were undrawn their extracted items waited in signoff/pending with no 'tool:' reason;
       with every cell of amp_loop drawn both rows are judged on the extraction and the items are
       gone. The settling row is judged in signoff/kobsar.toml on the extracted amplifier.
     - signoff/analog.toml at three corners in CI.
   * - T3
     - On the extraction the amplifier is 2.1 to 2.6% short and stage 2 reads its DAC 1.7 to 2.3%
       small; the product is right only by their cancellation.
     - major
     - The stage-2 error is the comparator's common-mode kick recovering through a weaker vrefp PMOS
       than vrefn NMOS on the b5 plates (doc/notes/stage2-dac-scale.md, benches/dac2_kick.sp). The
       vrefp gate is 2.35 times wider with an lvt NMOS beside it, and the vcm gates twice as wide,
       which puts dac2_scale within 0.5% of 1. Cf's bottom-plate metal4 strip is erased and Cf is
       sized on the extraction (5.39 um units, doc/notes/resamp-cf-sizing.md). The summing nodes rise
       in metal2 under a metal3 sheet held at vcm, which took their coupling to the output tracks from
       0.96 to 0.25 fF a side; amp_step gives +0.27 to +0.49% at the three corners.
     - Own row gain_ratio on model_sndr's stage_gain at every corner; amp_gain_error;
       ``make gain-corners`` (doc/gain_corners.md).
   * - T4
     - The model has no sampling term, so its SNDR is the same at 118 kHz and near Nyquist.
     - major
     - Not built yet: a front-end bench sampling a near-Nyquist sine at 16 or more phases, its error
       in the model.
     - Pending row model-sampling.
   * - T5
     - boot_stress is 2.05 V at ff_hot and 2.04 to 2.06 V at two crossings after four tries.
     - minor
     - Tried on the drawn cell: the boosted gate sits 1.44 V over the input at ff_hot, well under
       1.9 V, and a smaller boost capacitor (try 5) left 2.03 V while raising boot_ron. The excess is
       edge overshoot on nodes held at a rail, not the boosted gate. Seven tries are recorded in
       doc/notes/bootstrap-release.md, the best 2.06 V.
     - boot_ron and boot_stress at every corner, and the crossing run; pending rows
       kobsar:spec:boot_stress and crossing-boot-stress.
   * - T6
     - stage1 read its DAC error at fixed times before the delayed strobe (6.55 mV at ss_cold against
       0.91 mV at the strobe in dac1_settle), the phase bench drove its inputs with the old 0.6, 0.45
       and 0.3 ns, and the corner choice of the routed delays was written five times.
     - minor
     - stage1 reads the error at each of the four strobes of its first conversion as the strobe
       starts to rise. spice/logic_timing.spice picks logic_rise and logic_fall by the supply once,
       for the control, the amplifier replays, the phase bench and both DAC benches. The phase bench
       replays the routed delays of each edge.
     - stage1 over 30 samples, stage1_corners and phasegen at every corner.
   * - T7
     - The crossings and the ten-sample mismatch run were made before the strobe delay, the routed
       delays and the stage-2 gate resize.
     - minor
     - Not run again yet.
     - Pending row crossings-rerun.
   * - V1
     - The first CPU budget summed to 180 minutes with nothing for extraction, while the slow
       corners cost about 1.5 times tt and stage1 at a minute a sample needs more than KLU.
     - major
     - Shares with a reserve for extraction, and the measures of T1.
     - The clean-clone CI under ``/usr/bin/time -v``, recorded in the README with the CPU of each
       bench.
   * - V2
     - Mending the stage-2 scale alone leaves the amplifier 2.62% short at ff_hot, and SNDR falls to
       about 55.4 dB.
     - major
     - Both mended in one change (T3): the stage-2 scale within 0.5% of 1, and Cf sized so that
       G over the scale is 8 with the corners split about it.
     - Own row gain_ratio (7.944 to 8.056) on model_sndr's stage_gain at every corner; sndr.
   * - V3
     - Drawn cdac2 routing adds 22 to 44 fF to the MSB's 190 fF, and dac2_settle at ss_cold would
       rise from 2.15 mV to 3.7 to 5.6 mV.
     - major
     - A trial route of b5 and b4 came first (doc/notes/cdac2-trial-route.md): 52 fF on b5 besides
       its units after the track next to b5 was left empty and only b5 was fed from both sides. The
       estimates went into tools/cdacgen.py, and the stage-2 switch bank was sized against them at
       ss_cold and at x_ss_1v62_110: dac2_settle 0.68 mV and 2.87 mV on the schematic.
     - dac2_settle at every corner on the drawn array; the crossing run (pending row
       crossing-dac-settle for the stage-1 bank).
   * - V4
     - The cdac1 fault patches only its generator, which a drawn cdac1 would hide, and the one-sided
       common-mode patch cut amp_loop's probe rather than the loop.
     - major
     - The circuit fault in resamp draws both Miller capacitors 10 um square instead of 11.4 um, in
       the schematic and the layout script (tests/faults/resamp_miller_short.patch). On a copy it
       gave pm_dm 52.2 and pm_cm 51.8 degrees at ff_hot, every corner measured without an ngspice
       error. Building it showed amp_loop's post script taking a loop whose phase starts just past
       -180 degrees for positive feedback; the phase reference was mended. With cdac1 drawn, its
       fault leaves one b3 unit out of layout/cdac1.tcl as well as the generator, and is built with
       ``make -s cells layout``.
     - The faults check of signoff/analog.toml; tests/test_amp_loop.py.
   * - V5
     - In a command bench that prints both, a failed amplifier replay or model run voids the
       converter's figures at that corner, and ``make sim`` read the post.log of a deck.
     - minor
     - adc_dc prints the converter's figures and codes before it starts the model. The plain deck
       benches/adc_dc.sp stays for ``make sim`` and the mismatch run, and ``make sim`` runs it
       through a small configuration of its own.
     - ``make sim`` on a clean clone; tests of scripts/model_bench.py.
   * - D1
     - With the bootstrap drawn, a 0.75 V input step while the switches hold moved the amplifier
       output 3 mV in amp_step at tt, and the bench could not find a final value. The extraction put
       3.6 fF from the input to the plate outputs.
     - major
     - An off dummy switch of the same size from the other input beside each switch, sharing its
       plate's column (doc/notes/bootstrap-input-feedthrough.md); 1.89 against 1.69 fF remain.
     - amp_step and amp_memory at every corner; boot_ron with the dummies' junctions.
   * - U1
     - A reset released 100 ns after a fast supply ramp at tt gave a first code 90 codes off.
     - minor
     - The datasheet holds rst_n low 2 us after power-up.
     - None, as the converter benches start from the operating point.
