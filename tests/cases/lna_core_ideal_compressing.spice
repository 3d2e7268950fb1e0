* ==============================================================================
* tests/cases/lna_core_ideal_compressing.spice
* Ideal lna_core whose output stage compresses as tanh
* ==============================================================================
.subckt lna_core rfin rfout vdd vss pd ibias_input ibias_source ibias_booster ibias_cascode
+ ibias_stage2 ibias_output
* 50 ohm match, then s1, d1 and d2 each a copy of the input
Rin      rfin          vss       50
Es1      s1            vss       rfin vss 1
Ed1      d1            vss       s1 vss 1
Ed2      d2            vss       d1 vss 1
Rs1      s1            vss       1k
Rd1      d1            vss       1k
Rd2      d2            vss       1k
* 40 mS from d2 into the output, clipping as tanh at 0.05 V
Bout     vss           rfout     i = 40m * 0.05 * tanh(v(d2) / 0.05)
Rout     rfout         vss       50
* a path for each bias input
Rinput   ibias_input   vss       1k
Rsource  ibias_source  vss       1k
Rbooster ibias_booster vss       1k
Rcascode ibias_cascode vss       1k
Rstage2  ibias_stage2  vss       1k
Routput  ibias_output  vss       1k
.ends
