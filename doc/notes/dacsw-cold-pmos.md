# Stage-1 DAC 46 mV off at the strobe at ss_cold

stage1_corners at ss_cold gave a DAC error of 46 mV at the cycle-8 strobe, against 10 mV; tt gave
4 mV. The vrefp switches were standard PMOS, and with about 1 V of threshold at -40 C they had only
0.25 V of overdrive from the 1.2 V reference, so the 8-unit plate had reached 0.68 V of its 0.8 V
step when the comparator fired. A bank-alone deck (now dac1_settle) showed the same 54 mV
3.5 ns after the request. The vrefp switches of both banks are now lvt PMOS at 0.35 um (0.5 um a
unit in stage 1), which gives 0.2 mV at ss_cold in dac1_settle. The stage-2 bank was 9 mV off at
ss_cold and 8 mV at tt against 3 mV, limited by its reference switches; they are now twice as
wide, and dac2_settle gives 1.6 mV at ss_cold.
