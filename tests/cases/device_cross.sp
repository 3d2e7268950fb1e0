* device_cross
* ==============================================================================
* tests/cases/device_cross.sp
* Device bench figures by other means
* ==============================================================================

* Bias as the device bench sets it: 2 mA, drain at 0.6 V
X1 d g 0 0 ref_rf_nfet_input
Vd d 0 dc 0.6
* Ramp the gate 10 mV over 2 ns: a constant gate current then reads cgg
Vgb gb 0 dc 0.5
Vramp g gb pwl(0 0 1n 0 3n 10m)

.control
set num_threads=1
* gm from the slope of a DC sweep
dc Vgb 0.5 1.0 1m
let id_a = -i(vd)
let gm_s = deriv(id_a)
meas dc vgs_cross find v(g) when id_a=2m
set vgs_at = $&vgs_cross
meas dc gm_dc find gm_s at=$vgs_at
let gm_dc_ms = gm_dc * 1e3
echo "gm_dc_ms = $&gm_dc_ms"
* gate capacitance from the ramp
alter Vgb dc = $vgs_at
tran 2p 3n
meas tran ig_avg avg i(vramp) from=1.5n to=2.9n
let cgg_tran_ff = abs(ig_avg) * 2e-9 / 10e-3 * 1e15
echo "cgg_tran_ff = $&cgg_tran_ff"
quit
.endc
.end
