* gain_stage
* ==============================================================================
* tests/cases/gain_stage.sp
* Cascoded gain stage against the hand model
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Give each finger side half of a 0.28 um diffusion shared with the next gate, as the
* device table does: ad = as = 0.56 um^2, pd = ps = 4.28 um
.param w_finger   = 4
.param a_sd       = 0.56
.param p_sd       = 4.28
* finger count of M2 and of M2c
.param nf2        = 16
* Split the load into four legs of res_high_po, about 200 ohm at tt: one leg of this width
* is about 280 ohm in its two heads alone
.param w_load     = 1.41
.param l_load     = 2.3
* next stage's input (F)
.param c_next     = 100f
* cascode node (V) and the searches' starting gate voltages (V)
.param vx_set     = 0.45
.param vg2_start  = 0.85
.param vcas_start = 1.4

* ------------------------------------------------------------------------------
* Stage
* ------------------------------------------------------------------------------
* M2 in common source, M2c its cascode
XM2 x g2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={w_finger} nf=1 ad={a_sd} as={a_sd} pd={p_sd} ps={p_sd} m={nf2}
XM2c d2 vcas x 0 sky130_fd_pr__nfet_01v8 L=0.15 W={w_finger} nf=1 ad={a_sd} as={a_sd} pd={p_sd} ps={p_sd} m={nf2}
Vid2 nl d2 dc 0
XRl1 vdd nl 0 sky130_fd_pr__res_high_po w={w_load} l={l_load}
XRl2 vdd nl 0 sky130_fd_pr__res_high_po w={w_load} l={l_load}
XRl3 vdd nl 0 sky130_fd_pr__res_high_po w={w_load} l={l_load}
XRl4 vdd nl 0 sky130_fd_pr__res_high_po w={w_load} l={l_load}
* next stage's input
Cnext d2 0 {c_next}

* Hold a library cell, as signoff asks: it idles with every pin at 0 V
Xcell 0 0 0 0 ref_rf_nfet_input

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd vdd 0 dc {vdd}
Vg2 g2 0 dc {vg2_start} ac 1
Vcas vcas 0 dc {vcas_start}
* the searches' targets as node voltages (1 V per A, 1 V per V)
* Take the current from the corner's i_gain_a: the bias block's mix raises it at ss_hot
Vi_set i_set 0 dc {i_gain_a}
Vvx_set vx_set 0 dc {vx_set}

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------
.control
set num_threads=1
* bias search, two rounds of a 20 mV then a 1 mV sweep
* the cascode's gate sets the cascode node, then M2's gate sets the current
repeat 2
  dc vcas 0.9 2.1 20m
  let vx_err = v(x) - v(vx_set)
  meas dc vcas_near find v(vcas) when vx_err=0
  let vcas_lo = vcas_near - 20m
  let vcas_hi = vcas_near + 20m
  dc vcas $&vcas_lo $&vcas_hi 1m
  let vx_err = v(x) - v(vx_set)
  meas dc vcas_found find v(vcas) when vx_err=0
  alter vcas dc = $&vcas_found
  dc vg2 0.5 1.3 20m
  let i_err = i(vid2) - v(i_set)
  meas dc vg2_near find v(g2) when i_err=0
  let vg2_lo = vg2_near - 20m
  let vg2_hi = vg2_near + 20m
  dc vg2 $&vg2_lo $&vg2_hi 1m
  let i_err = i(vid2) - v(i_set)
  meas dc vg2_found find v(g2) when i_err=0
  alter vg2 dc = $&vg2_found
end
* operating point
op
let id2_a = i(vid2)
let vx_v = v(x)
let vds2c_v = v(d2) - v(x)
let vd2_v = v(d2)
let r_load_ohm = (v(vdd) - v(d2)) / i(vid2)
let gm2_ms = @m.xm2.msky130_fd_pr__nfet_01v8[gm] * 1e3
let gm2c_ms = @m.xm2c.msky130_fd_pr__nfet_01v8[gm] * 1e3
echo "id2_a = $&id2_a"
echo "vx_v = $&vx_v"
echo "vds2c_v = $&vds2c_v"
echo "vd2_v = $&vd2_v"
echo "r_load_ohm = $&r_load_ohm"
echo "gm2_ms = $&gm2_ms"
echo "gm2c_ms = $&gm2c_ms"
* gain at 4 GHz, 1 V AC on the gate
* an inverting stage with its load pole reads between 90 and 180 degrees
ac lin 1 4e9 4e9
let av_4g_db = db(v(d2))
let av_4g_deg = ph(v(d2)) * 180 / pi
echo "av_4g_db = $&av_4g_db"
echo "av_4g_deg = $&av_4g_deg"
quit
.endc
.end
