# Crossings

Each block's shortest benches run once, outside CI, at the crossings of the supply, temperature
and passive ranges, by `make crossings` (tools/crossings.py). The lines below are what each bench
and the sign-off command printed, unedited, including its verdict on each row at that crossing;
exit 1 follows a missed row or a run that gave no value. resamp is simulated from its
extracted layout and every other cell from its schematic, which is why the sign-off command calls
each verdict one on the schematic.
The configuration is the converter's own with six more corners:

| Crossing | Devices | Supply | Temperature | R and C | What it crosses |
|---|---|---|---|---|---|
| x_ss_1v62_m40 | ss | 1.62 V | -40 C | typical | slow devices, low supply, cold, typical passives |
| x_ss_1v62_110 | ss | 1.62 V | 110 C | high | slow devices, low supply, hot |
| x_ff_1v62_110 | ff | 1.62 V | 110 C | low | fast devices, low supply, hot |
| x_ff_1v98_m40 | ff | 1.98 V | -40 C | low | fast devices, high supply, cold |
| x_ss_rc_low | ss | 1.62 V | -40 C | low | slow devices against low resistance and capacitance |
| x_ff_rc_high | ff | 1.98 V | 110 C | high | fast devices against high resistance and capacitance |

## bootstrap

`signoff sim build/crossings/crossings.toml boot_ron --corner x_ss_1v62_m40 --out`

```
boot_ron x_ss_1v62_m40: vi_lo=0.44832, vb_lo=0.41588, vi_mid=0.79499, vb_mid=0.75859, vi_hi=1.1817, vb_hi=1.1402, r_lo=162.18, r_mid=181.97, r_hi=207.12, ron=207.12, vgs_min=1.2789, worst=0.844..1.8634, vmax_v=1.8634
row boot_ron, met on the schematic: 207.12 ohm (at most 300) at x_ss_1v62_m40
row boot_stress, met on the schematic: 1.86343 V (at most 1.98) at x_ss_1v62_m40
Not a sign-off. Schematic of bootstrap, cdac1; runs in build/crossings/boot_ron_x_ss_1v62_m40/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml boot_ron --corner x_ss_1v62_110 --out`

```
boot_ron x_ss_1v62_110: vi_lo=0.44832, vb_lo=0.40448, vi_mid=0.79498, vb_mid=0.74689, vi_hi=1.1817, vb_hi=1.1286, r_lo=219.21, r_mid=240.47, r_hi=265.48, ron=265.48, vgs_min=1.2923, worst=0.85959..1.8501, vmax_v=1.8501
row boot_ron, met on the schematic: 265.48 ohm (at most 300) at x_ss_1v62_110
row boot_stress, met on the schematic: 1.85013 V (at most 1.98) at x_ss_1v62_110
Not a sign-off. Schematic of bootstrap, cdac1; runs in build/crossings/boot_ron_x_ss_1v62_110/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml boot_ron --corner x_ff_1v62_110 --out`

```
boot_ron x_ff_1v62_110: vi_lo=0.44832, vb_lo=0.4097, vi_mid=0.79499, vb_mid=0.75222, vi_hi=1.1817, vb_hi=1.1332, r_lo=193.1, r_mid=213.82, r_hi=242.02, ron=242.02, vgs_min=1.1699, worst=0.76131..1.6767, vmax_v=1.6767
row boot_ron, met on the schematic: 242.02 ohm (at most 300) at x_ff_1v62_110
row boot_stress, met on the schematic: 1.67671 V (at most 1.98) at x_ff_1v62_110
Not a sign-off. Schematic of bootstrap, cdac1; runs in build/crossings/boot_ron_x_ff_1v62_110/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml boot_ron --corner x_ff_1v98_m40 --out`

```
boot_ron x_ff_1v98_m40: vi_lo=0.44832, vb_lo=0.42916, vi_mid=0.79499, vb_mid=0.77479, vi_hi=1.1817, vb_hi=1.1603, r_lo=95.784, r_mid=101, r_hi=106.75, ron=106.75, vgs_min=1.4983, worst=0.71343..2.038, vmax_v=2.038
row boot_ron, met on the schematic: 106.75 ohm (at most 300) at x_ff_1v98_m40
row boot_stress, missed on the schematic: 2.038 V (at most 1.98) at x_ff_1v98_m40
Not a sign-off. Schematic of bootstrap, cdac1; runs in build/crossings/boot_ron_x_ff_1v98_m40/spec
(exit 1)
```

`signoff sim build/crossings/crossings.toml boot_ron --corner x_ss_rc_low --out`

```
boot_ron x_ss_rc_low: vi_lo=0.44832, vb_lo=0.41421, vi_mid=0.79499, vb_mid=0.75608, vi_hi=1.1817, vb_hi=1.1364, r_lo=170.55, r_mid=194.54, r_hi=226.5, ron=226.5, vgs_min=1.2391, worst=0.80281..1.8222, vmax_v=1.8222
row boot_ron, met on the schematic: 226.5 ohm (at most 300) at x_ss_rc_low
row boot_stress, met on the schematic: 1.82217 V (at most 1.98) at x_ss_rc_low
Not a sign-off. Schematic of bootstrap, cdac1; runs in build/crossings/boot_ron_x_ss_rc_low/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml boot_ron --corner x_ff_rc_high --out`

```
boot_ron x_ff_rc_high: vi_lo=0.44832, vb_lo=0.41972, vi_mid=0.79499, vb_mid=0.76502, vi_hi=1.1817, vb_hi=1.1502, r_lo=143, r_mid=149.84, r_hi=157.36, ron=157.36, vgs_min=1.538, worst=0.76812..2.0553, vmax_v=2.0553
row boot_ron, met on the schematic: 157.36 ohm (at most 300) at x_ff_rc_high
row boot_stress, missed on the schematic: 2.05529 V (at most 1.98) at x_ff_rc_high
Not a sign-off. Schematic of bootstrap, cdac1; runs in build/crossings/boot_ron_x_ff_rc_high/spec
(exit 1)
```

## tgate

`signoff sim build/crossings/crossings.toml switch_ron --corner x_ss_1v62_m40 --out`

```
switch_ron x_ss_1v62_m40: ron=5891.9, ron_09=6436.4
row switch_ron, met on the schematic: 5891.922 ohm (at most 10000) at x_ss_1v62_m40
Not a sign-off. Schematic of tgate; runs in build/crossings/switch_ron_x_ss_1v62_m40/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml switch_ron --corner x_ss_1v62_110 --out`

```
switch_ron x_ss_1v62_110: ron=2579.4, ron_09=3403.6
row switch_ron, met on the schematic: 2579.426 ohm (at most 10000) at x_ss_1v62_110
Not a sign-off. Schematic of tgate; runs in build/crossings/switch_ron_x_ss_1v62_110/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml switch_ron --corner x_ff_1v62_110 --out`

```
switch_ron x_ff_1v62_110: ron=1289.9, ron_09=1690.7
row switch_ron, met on the schematic: 1289.902 ohm (at most 10000) at x_ff_1v62_110
Not a sign-off. Schematic of tgate; runs in build/crossings/switch_ron_x_ff_1v62_110/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml switch_ron --corner x_ff_1v98_m40 --out`

```
switch_ron x_ff_1v98_m40: ron=491.63, ron_09=543.98
row switch_ron, met on the schematic: 491.6278 ohm (at most 10000) at x_ff_1v98_m40
Not a sign-off. Schematic of tgate; runs in build/crossings/switch_ron_x_ff_1v98_m40/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml switch_ron --corner x_ss_rc_low --out`

```
switch_ron x_ss_rc_low: ron=5891.9, ron_09=6436.4
row switch_ron, met on the schematic: 5891.922 ohm (at most 10000) at x_ss_rc_low
Not a sign-off. Schematic of tgate; runs in build/crossings/switch_ron_x_ss_rc_low/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml switch_ron --corner x_ff_rc_high --out`

```
switch_ron x_ff_rc_high: ron=669.64, ron_09=728.45
row switch_ron, met on the schematic: 669.6376 ohm (at most 10000) at x_ff_rc_high
Not a sign-off. Schematic of tgate; runs in build/crossings/switch_ron_x_ff_rc_high/spec
(exit 0)
```

## dacsw1, cdac1

`signoff sim build/crossings/crossings.toml dac1_settle --corner x_ss_1v62_m40 --out`

```
dac1_settle x_ss_1v62_m40: dac_error_signed=0.29142, dac_error_mv=0.29142, supply=1.62, t_vcm_n=2.3357e-09, t_vcm_p=2.2654e-09, t_ref_p=2.6793e-09, t_ref_n=2.7373e-09, break_ns=0.34353
row dac1_settle, met on the schematic: 0.291422 mV (at most 10) at x_ss_1v62_m40
row dac1_break, met on the schematic: 0.343526 ns (at least 0.05) at x_ss_1v62_m40
Not a sign-off. Schematic of dacsw1, cdac1; runs in build/crossings/dac1_settle_x_ss_1v62_m40/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml dac1_settle --corner x_ss_1v62_110 --out`

```
dac1_settle x_ss_1v62_110: dac_error_signed=-11.184, dac_error_mv=11.184, supply=1.62, t_vcm_n=2.3626e-09, t_vcm_p=2.2902e-09, t_ref_p=2.6563e-09, t_ref_n=2.7027e-09, break_ns=0.29365
row dac1_settle, missed on the schematic: 11.1838 mV (at most 10) at x_ss_1v62_110
row dac1_break, met on the schematic: 0.293646 ns (at least 0.05) at x_ss_1v62_110
Not a sign-off. Schematic of dacsw1, cdac1; runs in build/crossings/dac1_settle_x_ss_1v62_110/spec
(exit 1)
```

`signoff sim build/crossings/crossings.toml dac1_settle --corner x_ff_1v62_110 --out`

```
dac1_settle x_ff_1v62_110: dac_error_signed=-1.2229, dac_error_mv=1.2229, supply=1.62, t_vcm_n=2.2871e-09, t_vcm_p=2.2324e-09, t_ref_p=2.5072e-09, t_ref_n=2.5375e-09, break_ns=0.2201
row dac1_settle, met on the schematic: 1.22289 mV (at most 10) at x_ff_1v62_110
row dac1_break, met on the schematic: 0.220096 ns (at least 0.05) at x_ff_1v62_110
Not a sign-off. Schematic of dacsw1, cdac1; runs in build/crossings/dac1_settle_x_ff_1v62_110/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml dac1_settle --corner x_ff_1v98_m40 --out`

```
dac1_settle x_ff_1v98_m40: dac_error_signed=-0.25427, dac_error_mv=0.25427, supply=1.98, t_vcm_n=2.2036e-09, t_vcm_p=2.1667e-09, t_ref_p=2.367e-09, t_ref_n=2.3922e-09, break_ns=0.16338
row dac1_settle, met on the schematic: 0.254275 mV (at most 10) at x_ff_1v98_m40
row dac1_break, met on the schematic: 0.163379 ns (at least 0.05) at x_ff_1v98_m40
Not a sign-off. Schematic of dacsw1, cdac1; runs in build/crossings/dac1_settle_x_ff_1v98_m40/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml dac1_settle --corner x_ss_rc_low --out`

```
dac1_settle x_ss_rc_low: dac_error_signed=0.15044, dac_error_mv=0.15044, supply=1.62, t_vcm_n=2.3357e-09, t_vcm_p=2.2654e-09, t_ref_p=2.6793e-09, t_ref_n=2.7373e-09, break_ns=0.34352
row dac1_settle, met on the schematic: 0.150439 mV (at most 10) at x_ss_rc_low
row dac1_break, met on the schematic: 0.343524 ns (at least 0.05) at x_ss_rc_low
Not a sign-off. Schematic of dacsw1, cdac1; runs in build/crossings/dac1_settle_x_ss_rc_low/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml dac1_settle --corner x_ff_rc_high --out`

```
dac1_settle x_ff_rc_high: dac_error_signed=-3.0893, dac_error_mv=3.0893, supply=1.98, t_vcm_n=2.2319e-09, t_vcm_p=2.1891e-09, t_ref_p=2.396e-09, t_ref_n=2.4187e-09, break_ns=0.16412
row dac1_settle, met on the schematic: 3.0893 mV (at most 10) at x_ff_rc_high
row dac1_break, met on the schematic: 0.164121 ns (at least 0.05) at x_ff_rc_high
Not a sign-off. Schematic of dacsw1, cdac1; runs in build/crossings/dac1_settle_x_ff_rc_high/spec
(exit 0)
```

## dacsw2, cdac2

`signoff sim build/crossings/crossings.toml dac2_settle --corner x_ss_1v62_m40 --out`

```
dac2_settle x_ss_1v62_m40: dac_error_signed=1.6435, dac_error_mv=1.6435, supply=1.62, t_vcm_n=2.3446e-09, t_vcm_p=2.242e-09, t_ref_p=2.5842e-09, t_ref_n=2.662e-09, break_ns=0.23954
row dac2_settle, met on the schematic: 1.64352 mV (at most 3) at x_ss_1v62_m40
row dac2_break, met on the schematic: 0.239539 ns (at least 0.05) at x_ss_1v62_m40
Not a sign-off. Schematic of dacsw2, cdac2; runs in build/crossings/dac2_settle_x_ss_1v62_m40/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml dac2_settle --corner x_ss_1v62_110 --out`

```
dac2_settle x_ss_1v62_110: dac_error_signed=-4.2389, dac_error_mv=4.2389, supply=1.62, t_vcm_n=2.361e-09, t_vcm_p=2.256e-09, t_ref_p=2.5791e-09, t_ref_n=2.6466e-09, break_ns=0.21807
row dac2_settle, missed on the schematic: 4.23894 mV (at most 3) at x_ss_1v62_110
row dac2_break, met on the schematic: 0.218065 ns (at least 0.05) at x_ss_1v62_110
Not a sign-off. Schematic of dacsw2, cdac2; runs in build/crossings/dac2_settle_x_ss_1v62_110/spec
(exit 1)
```

`signoff sim build/crossings/crossings.toml dac2_settle --corner x_ff_1v62_110 --out`

```
dac2_settle x_ff_1v62_110: dac_error_signed=-0.12216, dac_error_mv=0.12216, supply=1.62, t_vcm_n=2.2959e-09, t_vcm_p=2.2177e-09, t_ref_p=2.4569e-09, t_ref_n=2.5049e-09, break_ns=0.16098
row dac2_settle, met on the schematic: 0.122157 mV (at most 3) at x_ff_1v62_110
row dac2_break, met on the schematic: 0.16098 ns (at least 0.05) at x_ff_1v62_110
Not a sign-off. Schematic of dacsw2, cdac2; runs in build/crossings/dac2_settle_x_ff_1v62_110/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml dac2_settle --corner x_ff_1v98_m40 --out`

```
dac2_settle x_ff_1v98_m40: dac_error_signed=-0.014818, dac_error_mv=0.014818, supply=1.98, t_vcm_n=2.2105e-09, t_vcm_p=2.1587e-09, t_ref_p=2.3303e-09, t_ref_n=2.3684e-09, break_ns=0.11978
row dac2_settle, met on the schematic: 0.0148182 mV (at most 3) at x_ff_1v98_m40
row dac2_break, met on the schematic: 0.119784 ns (at least 0.05) at x_ff_1v98_m40
Not a sign-off. Schematic of dacsw2, cdac2; runs in build/crossings/dac2_settle_x_ff_1v98_m40/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml dac2_settle --corner x_ss_rc_low --out`

```
dac2_settle x_ss_rc_low: dac_error_signed=0.87799, dac_error_mv=0.87799, supply=1.62, t_vcm_n=2.3446e-09, t_vcm_p=2.242e-09, t_ref_p=2.5841e-09, t_ref_n=2.662e-09, break_ns=0.23954
row dac2_settle, met on the schematic: 0.877989 mV (at most 3) at x_ss_rc_low
row dac2_break, met on the schematic: 0.239537 ns (at least 0.05) at x_ss_rc_low
Not a sign-off. Schematic of dacsw2, cdac2; runs in build/crossings/dac2_settle_x_ss_rc_low/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml dac2_settle --corner x_ff_rc_high --out`

```
dac2_settle x_ff_rc_high: dac_error_signed=-0.92197, dac_error_mv=0.92197, supply=1.98, t_vcm_n=2.237e-09, t_vcm_p=2.1772e-09, t_ref_p=2.3576e-09, t_ref_n=2.394e-09, break_ns=0.12056
row dac2_settle, met on the schematic: 0.921969 mV (at most 3) at x_ff_rc_high
row dac2_break, met on the schematic: 0.120558 ns (at least 0.05) at x_ff_rc_high
Not a sign-off. Schematic of dacsw2, cdac2; runs in build/crossings/dac2_settle_x_ff_rc_high/spec
(exit 0)
```

## strongarm, srlatch

`signoff sim build/crossings/crossings.toml cmp_decide --corner x_ss_1v62_m40 --out`

```
cmp_decide x_ss_1v62_m40: t1=1.2672e-09, t2=1.032e-09, t3=1.2408e-09, t4=1.032e-09, t5=1.2408e-09, t6=1.032e-09, t7=1.2408e-09, tdec_ns=1.2672, plate_idle=0.8, plate_low=0.76615, kick_mv=33.85, isup=-3.9821e-06, pclk=6.0418e-08, power_uw=6.5114
row comparator_decision, met on the schematic: 1.26724 ns (at most 3) at x_ss_1v62_m40
Not a sign-off. Schematic of strongarm, srlatch; runs in build/crossings/cmp_decide_x_ss_1v62_m40/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml cmp_decide --corner x_ss_1v62_110 --out`

```
cmp_decide x_ss_1v62_110: t1=1.0102e-09, t2=8.1354e-10, t3=9.8804e-10, t4=8.1356e-10, t5=9.8804e-10, t6=8.1356e-10, t7=9.8804e-10, tdec_ns=1.0102, plate_idle=0.8, plate_low=0.75776, kick_mv=42.24, isup=-4.6923e-06, pclk=7.9681e-08, power_uw=7.6811
row comparator_decision, met on the schematic: 1.0102 ns (at most 3) at x_ss_1v62_110
Not a sign-off. Schematic of strongarm, srlatch; runs in build/crossings/cmp_decide_x_ss_1v62_110/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml cmp_decide --corner x_ff_1v62_110 --out`

```
cmp_decide x_ff_1v62_110: t1=7.5646e-10, t2=5.4841e-10, t3=7.4363e-10, t4=5.4842e-10, t5=7.4363e-10, t6=5.4842e-10, t7=7.4363e-10, tdec_ns=0.75645, plate_idle=0.8, plate_low=0.75419, kick_mv=45.809, isup=-5.1713e-06, pclk=8.1582e-08, power_uw=8.4591
row comparator_decision, met on the schematic: 0.756455 ns (at most 3) at x_ff_1v62_110
Not a sign-off. Schematic of strongarm, srlatch; runs in build/crossings/cmp_decide_x_ff_1v62_110/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml cmp_decide --corner x_ff_1v98_m40 --out`

```
cmp_decide x_ff_1v98_m40: t1=5.702e-10, t2=4.4616e-10, t3=5.5712e-10, t4=4.4617e-10, t5=5.5712e-10, t6=4.4617e-10, t7=5.5712e-10, tdec_ns=0.5702, plate_idle=0.8, plate_low=0.75993, kick_mv=40.066, isup=-5.1337e-06, pclk=8.763e-08, power_uw=10.252
row comparator_decision, met on the schematic: 0.570195 ns (at most 3) at x_ff_1v98_m40
Not a sign-off. Schematic of strongarm, srlatch; runs in build/crossings/cmp_decide_x_ff_1v98_m40/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml cmp_decide --corner x_ss_rc_low --out`

```
cmp_decide x_ss_rc_low: t1=1.2672e-09, t2=1.032e-09, t3=1.2408e-09, t4=1.032e-09, t5=1.2408e-09, t6=1.032e-09, t7=1.2408e-09, tdec_ns=1.2672, plate_idle=0.8, plate_low=0.76615, kick_mv=33.85, isup=-3.9821e-06, pclk=6.0418e-08, power_uw=6.5114
row comparator_decision, met on the schematic: 1.26724 ns (at most 3) at x_ss_rc_low
Not a sign-off. Schematic of strongarm, srlatch; runs in build/crossings/cmp_decide_x_ss_rc_low/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml cmp_decide --corner x_ff_rc_high --out`

```
cmp_decide x_ff_rc_high: t1=5.6141e-10, t2=4.4983e-10, t3=5.4955e-10, t4=4.4984e-10, t5=5.4955e-10, t6=4.4984e-10, t7=5.4955e-10, tdec_ns=0.56141, plate_idle=0.8, plate_low=0.75209, kick_mv=47.915, isup=-6.5709e-06, pclk=1.1173e-07, power_uw=13.122
row comparator_decision, met on the schematic: 0.561413 ns (at most 3) at x_ff_rc_high
Not a sign-off. Schematic of strongarm, srlatch; runs in build/crossings/cmp_decide_x_ff_rc_high/spec
(exit 0)
```

## bias

`signoff sim build/crossings/crossings.toml bias_start --corner x_ss_1v62_m40 --out`

```
bias_start x_ss_1v62_m40: i_final=9.5668e-06, v_before=0.7208, v_after=0.72192, t_in=9.8128e-07, start_us=0.081285, i_ua=9.5668, gm_us=178.62
row bias_start, met on the schematic: 0.0812849 us (at most 2) at x_ss_1v62_m40
row bias_gm_low, met on the schematic: 178.619 uS (at least 154) at x_ss_1v62_m40
row bias_gm_high, met on the schematic: 178.619 uS (at most 196) at x_ss_1v62_m40
Not a sign-off. Schematic of bias; runs in build/crossings/bias_start_x_ss_1v62_m40/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml bias_start --corner x_ss_1v62_110 --out`

```
bias_start x_ss_1v62_110: i_final=1.1428e-05, v_before=0.65871, v_after=0.66003, t_in=9.4721e-07, start_us=0.047211, i_ua=11.428, gm_us=152.08
row bias_start, met on the schematic: 0.0472111 us (at most 2) at x_ss_1v62_110
row bias_gm_low, missed on the schematic: 152.08 uS (at least 154) at x_ss_1v62_110
row bias_gm_high, met on the schematic: 152.08 uS (at most 196) at x_ss_1v62_110
Not a sign-off. Schematic of bias; runs in build/crossings/bias_start_x_ss_1v62_110/spec
(exit 1)
```

`signoff sim build/crossings/crossings.toml bias_start --corner x_ff_1v62_110 --out`

```
bias_start x_ff_1v62_110: i_final=1.4973e-05, v_before=0.6447, v_after=0.64577, t_in=9.5543e-07, start_us=0.055432, i_ua=14.973, gm_us=186.17
row bias_start, met on the schematic: 0.0554321 us (at most 2) at x_ff_1v62_110
row bias_gm_low, met on the schematic: 186.168 uS (at least 154) at x_ff_1v62_110
row bias_gm_high, met on the schematic: 186.168 uS (at most 196) at x_ff_1v62_110
Not a sign-off. Schematic of bias; runs in build/crossings/bias_start_x_ff_1v62_110/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml bias_start --corner x_ff_1v98_m40 --out`

```
bias_start x_ff_1v98_m40: i_final=1.1539e-05, v_before=0.697, v_after=0.69797, t_in=1.0001e-06, start_us=0.10009, i_ua=11.539, gm_us=206.53
row bias_start, met on the schematic: 0.10009 us (at most 2) at x_ff_1v98_m40
row bias_gm_low, met on the schematic: 206.526 uS (at least 154) at x_ff_1v98_m40
row bias_gm_high, missed on the schematic: 206.526 uS (at most 196) at x_ff_1v98_m40
Not a sign-off. Schematic of bias; runs in build/crossings/bias_start_x_ff_1v98_m40/spec
(exit 1)
```

`signoff sim build/crossings/crossings.toml bias_start --corner x_ss_rc_low --out`

```
bias_start x_ss_rc_low: i_final=1.1624e-05, v_before=0.73161, v_after=0.73259, t_in=9.8125e-07, start_us=0.081249, i_ua=11.624, gm_us=205.44
row bias_start, met on the schematic: 0.081249 us (at most 2) at x_ss_rc_low
row bias_gm_low, met on the schematic: 205.444 uS (at least 154) at x_ss_rc_low
row bias_gm_high, missed on the schematic: 205.444 uS (at most 196) at x_ss_rc_low
Not a sign-off. Schematic of bias; runs in build/crossings/bias_start_x_ss_rc_low/spec
(exit 1)
```

`signoff sim build/crossings/crossings.toml bias_start --corner x_ff_rc_high --out`

```
bias_start x_ff_rc_high: i_final=1.1099e-05, v_before=0.62151, v_after=0.62284, t_in=9.4075e-07, start_us=0.040746, i_ua=11.1, gm_us=150.73
row bias_start, met on the schematic: 0.0407463 us (at most 2) at x_ff_rc_high
row bias_gm_low, missed on the schematic: 150.727 uS (at least 154) at x_ff_rc_high
row bias_gm_high, met on the schematic: 150.727 uS (at most 196) at x_ff_rc_high
Not a sign-off. Schematic of bias; runs in build/crossings/bias_start_x_ff_rc_high/spec
(exit 1)
```

## phasegen

`signoff sim build/crossings/crossings.toml phasegen --corner x_ss_1v62_m40 --out`

```
phasegen x_ss_1v62_m40: supply=1.62, s1e_top=9.1042e-08, s1e_smp=9.1807e-08, s1e_trkd=9.2531e-08, ams_rst=1.4112e-07, ams_amp=1.4191e-07, s2s_trkd=1.4103e-07, s2s_tg=1.4172e-07, s2s_top=1.4172e-07, s2e_top=2.21e-07, s2e_tg=2.2174e-07, s2e_trkd=2.2251e-07, ame_amp=2.2599e-07, ame_rst=2.268e-07, s1s_trkd=2.2604e-07, s1s_smp=2.2681e-07, s1s_top=2.2679e-07, s1_end_top_smp_ns=0.76555, s1_end_smp_trkd_ns=0.72346, s1_start_trkd_smp_ns=0.7716, s1_start_trkd_top_ns=0.7501, amp_end_amp_rst_ns=0.8168, amp_start_rst_amp_ns=0.7961, s2_end_top_tg_ns=0.7399, s2_end_tg_trkd_ns=0.7701, s2_start_trkd_tg_ns=0.6882, s2_start_trkd_top_ns=0.6919, step_min_ns=0.6882, step_max_ns=0.8168
row phase_step, met on the schematic: 0.6882 ns (at least 0.3) at x_ss_1v62_m40
row phase_step_max, met on the schematic: 0.8168 ns (at most 1) at x_ss_1v62_m40
Not a sign-off. Schematic of phasegen, bias, bootstrap, tgate, cdac1 and 5 more; runs in build/crossings/phasegen_x_ss_1v62_m40/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml phasegen --corner x_ss_1v62_110 --out`

```
phasegen x_ss_1v62_110: supply=1.62, s1e_top=9.105e-08, s1e_smp=9.1906e-08, s1e_trkd=9.2739e-08, ams_rst=1.4109e-07, ams_amp=1.4199e-07, s2s_trkd=1.4102e-07, s2s_tg=1.4186e-07, s2s_top=1.4187e-07, s2e_top=2.21e-07, s2e_tg=2.2184e-07, s2e_trkd=2.2272e-07, ame_amp=2.26e-07, ame_rst=2.2696e-07, s1s_trkd=2.2602e-07, s1s_smp=2.2694e-07, s1s_top=2.2691e-07, s1_end_top_smp_ns=0.85626, s1_end_smp_trkd_ns=0.83285, s1_start_trkd_smp_ns=0.9143, s1_start_trkd_top_ns=0.8928, amp_end_amp_rst_ns=0.9586, amp_start_rst_amp_ns=0.9041, s2_end_top_tg_ns=0.8489, s2_end_tg_trkd_ns=0.8736, s2_start_trkd_tg_ns=0.8448, s2_start_trkd_top_ns=0.8504, step_min_ns=0.83285, step_max_ns=0.9586
row phase_step, met on the schematic: 0.83285 ns (at least 0.3) at x_ss_1v62_110
row phase_step_max, met on the schematic: 0.9586 ns (at most 1) at x_ss_1v62_110
Not a sign-off. Schematic of phasegen, bias, bootstrap, tgate, cdac1 and 5 more; runs in build/crossings/phasegen_x_ss_1v62_110/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml phasegen --corner x_ff_1v62_110 --out`

```
phasegen x_ff_1v62_110: supply=1.62, s1e_top=9.0974e-08, s1e_smp=9.1535e-08, s1e_trkd=9.2105e-08, ams_rst=1.4098e-07, ams_amp=1.416e-07, s2s_trkd=1.4091e-07, s2s_tg=1.415e-07, s2s_top=1.415e-07, s2e_top=2.2092e-07, s2e_tg=2.2149e-07, s2e_trkd=2.2209e-07, ame_amp=2.259e-07, ame_rst=2.2655e-07, s1s_trkd=2.2591e-07, s1s_smp=2.2655e-07, s1s_top=2.2654e-07, s1_end_top_smp_ns=0.56149, s1_end_smp_trkd_ns=0.56998, s1_start_trkd_smp_ns=0.6352, s1_start_trkd_top_ns=0.6218, amp_end_amp_rst_ns=0.6528, amp_start_rst_amp_ns=0.6179, s2_end_top_tg_ns=0.5734, s2_end_tg_trkd_ns=0.5966, s2_start_trkd_tg_ns=0.5855, s2_start_trkd_top_ns=0.5842, step_min_ns=0.56149, step_max_ns=0.6528
row phase_step, met on the schematic: 0.56149 ns (at least 0.3) at x_ff_1v62_110
row phase_step_max, met on the schematic: 0.6528 ns (at most 1) at x_ff_1v62_110
Not a sign-off. Schematic of phasegen, bias, bootstrap, tgate, cdac1 and 5 more; runs in build/crossings/phasegen_x_ff_1v62_110/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml phasegen --corner x_ff_1v98_m40 --out`

```
phasegen x_ff_1v98_m40: supply=1.98, s1e_top=9.0566e-08, s1e_smp=9.094e-08, s1e_trkd=9.1294e-08, ams_rst=1.406e-07, ams_amp=1.4099e-07, s2s_trkd=1.4055e-07, s2s_tg=1.4091e-07, s2s_top=1.409e-07, s2e_top=2.2054e-07, s2e_tg=2.2091e-07, s2e_trkd=2.2128e-07, ame_amp=2.2553e-07, ame_rst=2.2594e-07, s1s_trkd=2.2555e-07, s1s_smp=2.2595e-07, s1s_top=2.2593e-07, s1_end_top_smp_ns=0.37398, s1_end_smp_trkd_ns=0.354, s1_start_trkd_smp_ns=0.3977, s1_start_trkd_top_ns=0.3773, amp_end_amp_rst_ns=0.4154, amp_start_rst_amp_ns=0.3936, s2_end_top_tg_ns=0.3659, s2_end_tg_trkd_ns=0.3762, s2_start_trkd_tg_ns=0.3529, s2_start_trkd_top_ns=0.3481, step_min_ns=0.3481, step_max_ns=0.4154
row phase_step, met on the schematic: 0.3481 ns (at least 0.3) at x_ff_1v98_m40
row phase_step_max, met on the schematic: 0.4154 ns (at most 1) at x_ff_1v98_m40
Not a sign-off. Schematic of phasegen, bias, bootstrap, tgate, cdac1 and 5 more; runs in build/crossings/phasegen_x_ff_1v98_m40/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml phasegen --corner x_ss_rc_low --out`

```
phasegen x_ss_rc_low: supply=1.62, s1e_top=9.1042e-08, s1e_smp=9.1807e-08, s1e_trkd=9.2531e-08, ams_rst=1.4112e-07, ams_amp=1.4191e-07, s2s_trkd=1.4103e-07, s2s_tg=1.4172e-07, s2s_top=1.4172e-07, s2e_top=2.21e-07, s2e_tg=2.2174e-07, s2e_trkd=2.2251e-07, ame_amp=2.2599e-07, ame_rst=2.268e-07, s1s_trkd=2.2604e-07, s1s_smp=2.2681e-07, s1s_top=2.2679e-07, s1_end_top_smp_ns=0.76561, s1_end_smp_trkd_ns=0.72357, s1_start_trkd_smp_ns=0.7717, s1_start_trkd_top_ns=0.7502, amp_end_amp_rst_ns=0.8169, amp_start_rst_amp_ns=0.7962, s2_end_top_tg_ns=0.7399, s2_end_tg_trkd_ns=0.7703, s2_start_trkd_tg_ns=0.6883, s2_start_trkd_top_ns=0.692, step_min_ns=0.6883, step_max_ns=0.8169
row phase_step, met on the schematic: 0.6883 ns (at least 0.3) at x_ss_rc_low
row phase_step_max, met on the schematic: 0.8169 ns (at most 1) at x_ss_rc_low
Not a sign-off. Schematic of phasegen, bias, bootstrap, tgate, cdac1 and 5 more; runs in build/crossings/phasegen_x_ss_rc_low/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml phasegen --corner x_ff_rc_high --out`

```
phasegen x_ff_rc_high: supply=1.98, s1e_top=9.0594e-08, s1e_smp=9.1036e-08, s1e_trkd=9.1471e-08, ams_rst=1.4061e-07, ams_amp=1.4109e-07, s2s_trkd=1.4056e-07, s2s_tg=1.41e-07, s2s_top=1.4099e-07, s2e_top=2.2056e-07, s2e_tg=2.2101e-07, s2e_trkd=2.2146e-07, ame_amp=2.2555e-07, ame_rst=2.2605e-07, s1s_trkd=2.2556e-07, s1s_smp=2.2604e-07, s1s_top=2.2603e-07, s1_end_top_smp_ns=0.44141, s1_end_smp_trkd_ns=0.43536, s1_start_trkd_smp_ns=0.4811, s1_start_trkd_top_ns=0.464, amp_end_amp_rst_ns=0.4937, amp_start_rst_amp_ns=0.4706, s2_end_top_tg_ns=0.4481, s2_end_tg_trkd_ns=0.4533, s2_start_trkd_tg_ns=0.4428, s2_start_trkd_top_ns=0.4345, step_min_ns=0.4345, step_max_ns=0.4937
row phase_step, met on the schematic: 0.4345 ns (at least 0.3) at x_ff_rc_high
row phase_step_max, met on the schematic: 0.4937 ns (at most 1) at x_ff_rc_high
Not a sign-off. Schematic of phasegen, bias, bootstrap, tgate, cdac1 and 5 more; runs in build/crossings/phasegen_x_ff_rc_high/spec
(exit 0)
```

## resamp

`signoff sim build/crossings/crossings.toml amp_gain --corner x_ss_1v62_m40 --out`

```
amp_gain x_ss_1v62_m40: vbalance=-1.4825e-12, gain_db=67.77
row amp_gain, met on the schematic: 67.77 dB (at least 63) at x_ss_1v62_m40
Not a sign-off. Schematic of bias, tgate, cdac2; runs in build/crossings/amp_gain_x_ss_1v62_m40/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml amp_gain --corner x_ss_1v62_110 --out`

```
amp_gain x_ss_1v62_110: vbalance=2.663e-08, gain_db=65.9
row amp_gain, met on the schematic: 65.9 dB (at least 63) at x_ss_1v62_110
Not a sign-off. Schematic of bias, tgate, cdac2; runs in build/crossings/amp_gain_x_ss_1v62_110/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml amp_gain --corner x_ff_1v62_110 --out`

```
amp_gain x_ff_1v62_110: vbalance=2.1307e-08, gain_db=62.13
row amp_gain, missed on the schematic: 62.13 dB (at least 63) at x_ff_1v62_110
Not a sign-off. Schematic of bias, tgate, cdac2; runs in build/crossings/amp_gain_x_ff_1v62_110/spec
(exit 1)
```

`signoff sim build/crossings/crossings.toml amp_gain --corner x_ff_1v98_m40 --out`

```
amp_gain x_ff_1v98_m40: vbalance=-4.2887e-13, gain_db=68.81
row amp_gain, met on the schematic: 68.81 dB (at least 63) at x_ff_1v98_m40
Not a sign-off. Schematic of bias, tgate, cdac2; runs in build/crossings/amp_gain_x_ff_1v98_m40/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml amp_gain --corner x_ss_rc_low --out`

```
amp_gain x_ss_rc_low: vbalance=6.0651e-14, gain_db=67.65
row amp_gain, met on the schematic: 67.65 dB (at least 63) at x_ss_rc_low
Not a sign-off. Schematic of bias, tgate, cdac2; runs in build/crossings/amp_gain_x_ss_rc_low/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml amp_gain --corner x_ff_rc_high --out`

```
amp_gain x_ff_rc_high: vbalance=2.6372e-08, gain_db=66.25
row amp_gain, met on the schematic: 66.25 dB (at least 63) at x_ff_rc_high
Not a sign-off. Schematic of bias, tgate, cdac2; runs in build/crossings/amp_gain_x_ff_rc_high/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml amp_loop --corner x_ss_1v62_m40 --out`

```
amp_loop x_ss_1v62_m40: pm_dm_deg=65.1, pm_cm_deg=67.98, fc_dm_mhz=26.397, fc_cm_mhz=12.252
row pm_dm, met on the schematic: 65.1 deg (at least 55) at x_ss_1v62_m40
row pm_cm, met on the schematic: 67.98 deg (at least 55) at x_ss_1v62_m40
row dm_crossover, met on the schematic: 26.397 MHz (at least 20) at x_ss_1v62_m40
row cm_crossover, met on the schematic: 12.252 MHz (at most 25) at x_ss_1v62_m40
Not a sign-off. Schematic of bias, cdac1, tgate, cdac2; runs in build/crossings/amp_loop_x_ss_1v62_m40/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml amp_loop --corner x_ss_1v62_110 --out`

```
amp_loop x_ss_1v62_110: pm_dm_deg=64.33, pm_cm_deg=64.93, fc_dm_mhz=20.445, fc_cm_mhz=9.674
row pm_dm, met on the schematic: 64.33 deg (at least 55) at x_ss_1v62_110
row pm_cm, met on the schematic: 64.93 deg (at least 55) at x_ss_1v62_110
row dm_crossover, met on the schematic: 20.445 MHz (at least 20) at x_ss_1v62_110
row cm_crossover, met on the schematic: 9.674 MHz (at most 25) at x_ss_1v62_110
Not a sign-off. Schematic of bias, cdac1, tgate, cdac2; runs in build/crossings/amp_loop_x_ss_1v62_110/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml amp_loop --corner x_ff_1v62_110 --out`

```
amp_loop x_ff_1v62_110: pm_dm_deg=59.06, pm_cm_deg=57.1, fc_dm_mhz=28.242, fc_cm_mhz=12.808
row pm_dm, met on the schematic: 59.06 deg (at least 55) at x_ff_1v62_110
row pm_cm, met on the schematic: 57.1 deg (at least 55) at x_ff_1v62_110
row dm_crossover, met on the schematic: 28.242 MHz (at least 20) at x_ff_1v62_110
row cm_crossover, met on the schematic: 12.808 MHz (at most 25) at x_ff_1v62_110
Not a sign-off. Schematic of bias, cdac1, tgate, cdac2; runs in build/crossings/amp_loop_x_ff_1v62_110/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml amp_loop --corner x_ff_1v98_m40 --out`

```
amp_loop x_ff_1v98_m40: pm_dm_deg=62.87, pm_cm_deg=63.97, fc_dm_mhz=33.066, fc_cm_mhz=14.149
row pm_dm, met on the schematic: 62.87 deg (at least 55) at x_ff_1v98_m40
row pm_cm, met on the schematic: 63.97 deg (at least 55) at x_ff_1v98_m40
row dm_crossover, met on the schematic: 33.066 MHz (at least 20) at x_ff_1v98_m40
row cm_crossover, met on the schematic: 14.149 MHz (at most 25) at x_ff_1v98_m40
Not a sign-off. Schematic of bias, cdac1, tgate, cdac2; runs in build/crossings/amp_loop_x_ff_1v98_m40/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml amp_loop --corner x_ss_rc_low --out`

```
amp_loop x_ss_rc_low: pm_dm_deg=62.18, pm_cm_deg=62.51, fc_dm_mhz=32.278, fc_cm_mhz=15.847
row pm_dm, met on the schematic: 62.18 deg (at least 55) at x_ss_rc_low
row pm_cm, met on the schematic: 62.51 deg (at least 55) at x_ss_rc_low
row dm_crossover, met on the schematic: 32.278 MHz (at least 20) at x_ss_rc_low
row cm_crossover, met on the schematic: 15.847 MHz (at most 25) at x_ss_rc_low
Not a sign-off. Schematic of bias, cdac1, tgate, cdac2; runs in build/crossings/amp_loop_x_ss_rc_low/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml amp_loop --corner x_ff_rc_high --out`

```
amp_loop x_ff_rc_high: pm_dm_deg=63.63, pm_cm_deg=67.95, fc_dm_mhz=20.714, fc_cm_mhz=8.587
row pm_dm, met on the schematic: 63.63 deg (at least 55) at x_ff_rc_high
row pm_cm, met on the schematic: 67.95 deg (at least 55) at x_ff_rc_high
row dm_crossover, met on the schematic: 20.714 MHz (at least 20) at x_ff_rc_high
row cm_crossover, met on the schematic: 8.587 MHz (at most 25) at x_ff_rc_high
Not a sign-off. Schematic of bias, cdac1, tgate, cdac2; runs in build/crossings/amp_loop_x_ff_rc_high/spec
(exit 0)
```

`signoff sim build/crossings/crossings.toml amp_step --corner x_ss_1v62_m40 --out`

```
amp_step x_ss_1v62_m40: isupply=-0.00039325, power_mw=0.63692, sum_a=-0.00030807, res_a=0.78155, sum_b=0.00030804, res_b=-0.78143, final_v=0.78155, final_neg_v=-0.78143, gain_error_pct=2.321, memory_mv=0.015, settle_pos_ns=32.27, settle_neg_ns=41.93, settle_ns=41.93
row settling, met on the schematic: 41.93 ns (at most 80) at x_ss_1v62_m40
row amp_gain_error, missed on the schematic: 2.321 % (at most 0.7) at x_ss_1v62_m40
row amp_memory, met on the schematic: 0.015 mV (at most 0.15) at x_ss_1v62_m40
Not a sign-off. Schematic of clkbuf, phasegen, bias, bootstrap, tgate and 6 more; runs in build/crossings/amp_step_x_ss_1v62_m40/spec
(exit 1)
```

`signoff sim build/crossings/crossings.toml amp_step --corner x_ss_1v62_110 --out`

```
amp_step x_ss_1v62_110: isupply=-0.00043788, power_mw=0.70918, sum_a=-0.00033328, res_a=0.78313, sum_b=0.0003333, res_b=-0.78302, final_v=0.78368, final_neg_v=-0.78348, gain_error_pct=2.064, memory_mv=0.025, settle_pos_ns=64.91, settle_neg_ns=64.97, settle_ns=64.97
row settling, met on the schematic: 64.97 ns (at most 80) at x_ss_1v62_110
row amp_gain_error, missed on the schematic: 2.064 % (at most 0.7) at x_ss_1v62_110
row amp_memory, met on the schematic: 0.025 mV (at most 0.15) at x_ss_1v62_110
Not a sign-off. Schematic of clkbuf, phasegen, bias, bootstrap, tgate and 6 more; runs in build/crossings/amp_step_x_ss_1v62_110/spec
(exit 1)
```

`signoff sim build/crossings/crossings.toml amp_step --corner x_ff_1v62_110 --out`

```
amp_step x_ff_1v62_110: isupply=-0.0005728, power_mw=0.92756, sum_a=-0.00043126, res_a=0.77842, sum_b=0.00043131, res_b=-0.77832, final_v=0.77843, final_neg_v=-0.77832, gain_error_pct=2.71, memory_mv=0.014, settle_pos_ns=45.11, settle_neg_ns=46.49, settle_ns=46.49
row settling, met on the schematic: 46.49 ns (at most 80) at x_ff_1v62_110
row amp_gain_error, missed on the schematic: 2.71 % (at most 0.7) at x_ff_1v62_110
row amp_memory, met on the schematic: 0.014 mV (at most 0.15) at x_ff_1v62_110
Not a sign-off. Schematic of clkbuf, phasegen, bias, bootstrap, tgate and 6 more; runs in build/crossings/amp_step_x_ff_1v62_110/spec
(exit 1)
```

`signoff sim build/crossings/crossings.toml amp_step --corner x_ff_1v98_m40 --out`

```
amp_step x_ff_1v98_m40: isupply=-0.00047101, power_mw=0.93239, sum_a=-0.0002749, res_a=0.77973, sum_b=0.00027471, res_b=-0.77917, final_v=0.77973, final_neg_v=-0.77917, gain_error_pct=2.604, memory_mv=0.07, settle_pos_ns=39.8, settle_neg_ns=41.66, settle_ns=41.66
row settling, met on the schematic: 41.66 ns (at most 80) at x_ff_1v98_m40
row amp_gain_error, missed on the schematic: 2.604 % (at most 0.7) at x_ff_1v98_m40
row amp_memory, met on the schematic: 0.07 mV (at most 0.15) at x_ff_1v98_m40
Not a sign-off. Schematic of clkbuf, phasegen, bias, bootstrap, tgate and 6 more; runs in build/crossings/amp_step_x_ff_1v98_m40/spec
(exit 1)
```

`signoff sim build/crossings/crossings.toml amp_step --corner x_ss_rc_low --out`

```
amp_step x_ss_rc_low: isupply=-0.00046996, power_mw=0.76114, sum_a=-0.00030781, res_a=0.77937, sum_b=0.00030776, res_b=-0.77922, final_v=0.77937, final_neg_v=-0.77922, gain_error_pct=2.598, memory_mv=0.019, settle_pos_ns=32.69, settle_neg_ns=35.83, settle_ns=35.83
row settling, met on the schematic: 35.83 ns (at most 80) at x_ss_rc_low
row amp_gain_error, missed on the schematic: 2.598 % (at most 0.7) at x_ss_rc_low
row amp_memory, met on the schematic: 0.019 mV (at most 0.15) at x_ss_rc_low
Not a sign-off. Schematic of clkbuf, phasegen, bias, bootstrap, tgate and 6 more; runs in build/crossings/amp_step_x_ss_rc_low/spec
(exit 1)
```

`signoff sim build/crossings/crossings.toml amp_step --corner x_ff_rc_high --out`

```
amp_step x_ff_rc_high: isupply=-0.00044552, power_mw=0.8819, sum_a=-0.00035153, res_a=0.783, sum_b=0.00035151, res_b=-0.78289, final_v=0.783, final_neg_v=-0.78289, gain_error_pct=2.138, memory_mv=0.013, settle_pos_ns=56.62, settle_neg_ns=58.23, settle_ns=58.23
row settling, met on the schematic: 58.23 ns (at most 80) at x_ff_rc_high
row amp_gain_error, missed on the schematic: 2.138 % (at most 0.7) at x_ff_rc_high
row amp_memory, met on the schematic: 0.013 mV (at most 0.15) at x_ff_rc_high
Not a sign-off. Schematic of clkbuf, phasegen, bias, bootstrap, tgate and 6 more; runs in build/crossings/amp_step_x_ff_rc_high/spec
(exit 1)
```
