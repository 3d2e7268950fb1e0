* lna_core_bias
* ==============================================================================
* tests/cases/lna_core_bias.sp
* LNA core's stage currents, nodes and held loops
* ==============================================================================

X1 rfin rfout vdd 0 pd ibias_input ibias_source ibias_booster ibias_cascode ibias_stage2 ibias_output lna_core
Vdd vdd 0 dc {vdd}
Vpd pd 0 dc 0
* ideal stand-ins for the bias block, at each input's current at the corner
Iinput vdd ibias_input dc {i_input}
Isource vdd ibias_source dc {i_source}
Ibooster vdd ibias_booster dc {i_booster} ac 0
Icascode vdd ibias_cascode dc {i_cascode}
Istage2 vdd ibias_stage2 dc {i_stage2} ac 0
Ioutput vdd ibias_output dc {i_output} ac 0
* 1 pF on each held input stands in for the bias block's output there, 0.5 to 0.8 pF at tt
Cbooster ibias_booster 0 1p
Cstage2 ibias_stage2 0 1p
Coutput ibias_output 0 1p
Rin rfin 0 50
Rout rfout 0 50

.control
set num_threads=1
op
let m1_ma = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let mb_ma = @m.x1.xmb.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let m2_ma = @m.x1.xm2.msky130_fd_pr__nfet_01v8[id] * 1e3
let m3_ma = @m.x1.xm3.msky130_fd_pr__nfet_01v8[id] * 1e3
let vds_cs_v = v(x1.s1) - v(x1.cs)
echo "m1_ma = $&m1_ma"
echo "mb_ma = $&mb_ma"
echo "m2_ma = $&m2_ma"
echo "m3_ma = $&m3_ma"
echo "vds_cs_v = $&vds_cs_v"
echo "xb_v = $&v(x1.xb)"
echo "x2_v = $&v(x1.x2)"
echo "x3_v = $&v(x1.x3)"
echo "m1_gate_v = $&v(ibias_input)"
echo "mirror_xb_v = $&v(x1.mirror_xb)"
echo "mirror_x2_v = $&v(x1.mirror_x2)"
echo "mirror_x3_v = $&v(x1.mirror_x3)"
echo "booster_input_v = $&v(ibias_booster)"
echo "stage2_input_v = $&v(ibias_stage2)"
echo "output_input_v = $&v(ibias_output)"
* each held loop's gate line against its input's current, its peak over its value at 1 kHz
alter @ibooster[acmag] = 1
ac dec 20 1e3 1e10
let line = abs(v(x1.booster_gate))
let booster_peak_db = db(vecmax(line) / line[0])
echo "booster_peak_db = $&booster_peak_db"
alter @ibooster[acmag] = 0
alter @istage2[acmag] = 1
ac dec 20 1e3 1e10
let line = abs(v(x1.stage2_gate))
let stage2_peak_db = db(vecmax(line) / line[0])
echo "stage2_peak_db = $&stage2_peak_db"
alter @istage2[acmag] = 0
alter @ioutput[acmag] = 1
ac dec 20 1e3 1e10
let line = abs(v(x1.output_gate))
let output_peak_db = db(vecmax(line) / line[0])
echo "output_peak_db = $&output_peak_db"
quit
.endc
.end
