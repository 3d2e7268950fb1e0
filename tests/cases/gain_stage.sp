* gain_stage: one cascoded common-source gain stage at one point, for the sizing module's hand gain
* After A Novel CMOS Low-Noise Amplifier Design for 3.1- to 10.6-GHz Ultra-Wide-Band Wireless
* Receivers (Lu et al.), Section III.B, with a resistor load in place of the inductor (the plan,
* section 2). Kit nfets and poly load, ideal load capacitance and sources. The stage current is
* the corner's i_gain_a (from the configuration), the cascode node held near 0.45 V; prints the
* op point and the voltage gain from the gate to the drain at 4 GHz.

* ---- parameters ----
* M2 and M2c are unit fingers of W 4 um, multiplied; each side of a finger is half of a
* 0.28 um diffusion shared with the next gate (ad = as = 0.56 um^2, pd = ps = 4.28 um), as in
* the device table that the hand model reads (aubra/bench/characterise.py).
.param w_finger = 4
.param a_sd = 0.56
.param p_sd = 4.28
* fingers of M2 and of M2c, a count
.param nf2 = 16
* the load: four res_high_po legs of W 1.41 um, L 2.3 um in parallel, about 200 ohm at tt
* (one leg of that width cannot be under about 280 ohm: its two heads alone)
.param w_load = 1.41
.param l_load = 2.3
* the next stage's input (F)
.param c_next = 100f
* the cascode node's voltage (V), and the gate voltages from which the searches start (V)
.param vx_set = 0.45
.param vg2_start = 0.85
.param vcas_start = 1.4

* ---- circuit ----
* M2 in common source, M2c its cascode; the stage current read by Vid2
XM2 x g2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={w_finger} nf=1 ad={a_sd} as={a_sd} pd={p_sd} ps={p_sd} m={nf2}
XM2c d2 vcas x 0 sky130_fd_pr__nfet_01v8 L=0.15 W={w_finger} nf=1 ad={a_sd} as={a_sd} pd={p_sd} ps={p_sd} m={nf2}
Vid2 nl d2 dc 0
XRl1 vdd nl 0 sky130_fd_pr__res_high_po w={w_load} l={l_load}
XRl2 vdd nl 0 sky130_fd_pr__res_high_po w={w_load} l={l_load}
XRl3 vdd nl 0 sky130_fd_pr__res_high_po w={w_load} l={l_load}
XRl4 vdd nl 0 sky130_fd_pr__res_high_po w={w_load} l={l_load}
* the next stage's input
Cnext d2 0 {c_next}

* signoff asks a deck to hold a library cell: this one idles, every pin at 0 V
Xcell 0 0 0 0 ref_rf_nfet_input

* ---- sources ----
Vdd vdd 0 dc {vdd}
Vg2 g2 0 dc {vg2_start} ac 1
Vcas vcas 0 dc {vcas_start}
* the searches' targets as node voltages: the corner's stage current (1 V per A), the
* cascode node (V)
Vi_set i_set 0 dc {i_gain_a}
Vvx_set vx_set 0 dc {vx_set}

.control
set num_threads=1
* the bias search, two rounds: the cascode's gate for the cascode node, then M2's gate for
* the stage current; each a 20 mV sweep, then a 1 mV one about its crossing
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
* the operating point; gm of each device from the device itself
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
* the voltage gain at 4 GHz, 1 V AC on the gate: magnitude, and phase (an inverting stage
* with its load pole reads between 90 and 180 degrees)
ac lin 1 4e9 4e9
let av_4g_db = db(v(d2))
let av_4g_deg = ph(v(d2)) * 180 / pi
echo "av_4g_db = $&av_4g_db"
echo "av_4g_deg = $&av_4g_deg"
quit
.endc
.end
