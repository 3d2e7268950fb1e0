* lna_core_off
* ==============================================================================
* tests/cases/lna_core_off.sp
* LNA core's supply current with pd high
* ==============================================================================

* Feed each bias input more than any corner asks, as a bias block that failed to switch
* off would: the core's own current is the supply's less these
.param input_a = 200u

X1 rfin rfout vdd 0 pd ibias_input ibias_source ibias_booster ibias_cascode ibias_stage2 ibias_output lna_core
Vdd vdd 0 dc {vdd}
Vpd pd 0 dc {vdd}
Iinput vdd ibias_input dc {input_a}
Isource vdd ibias_source dc {input_a}
Ibooster vdd ibias_booster dc {input_a}
Icascode vdd ibias_cascode dc {input_a}
Istage2 vdd ibias_stage2 dc {input_a}
Ioutput vdd ibias_output dc {input_a}
Rin rfin 0 50
Rout rfout 0 50

.control
set num_threads=1
op
let core_off_ua = (-i(vdd) - 6 * 200u) * 1e6
echo "core_off_ua = $&core_off_ua"
echo "cascode_gate_v = $&v(ibias_cascode)"
quit
.endc
.end
