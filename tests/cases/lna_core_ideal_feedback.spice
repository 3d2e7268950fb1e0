* ==============================================================================
* tests/cases/lna_core_ideal_feedback.spice
* Ideal lna_core with a reverse transconductance
* ==============================================================================
.subckt lna_core rfin rfout vdd vss pd ibias_input ibias_source ibias_booster ibias_cascode
+ ibias_stage2 ibias_output
* 50 ohm match, 40 mS forward, 50 ohm at the output
Rin      rfin          vss       50
Gforward rfout         vss       rfin vss 40m
Greverse rfin          vss       rfout vss 0.1m
Rout     rfout         vss       50
* a path for each bias input
Rinput   ibias_input   vss       1k
Rsource  ibias_source  vss       1k
Rbooster ibias_booster vss       1k
Rcascode ibias_cascode vss       1k
Rstage2  ibias_stage2  vss       1k
Routput  ibias_output  vss       1k
.ends
