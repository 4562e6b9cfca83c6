slice_bias: one bias_ref holding the gate line of sixteen column taps
* =============================================================================
* slice_bias.spice: sixteen columns' bias from one held reference
* =============================================================================
* Each column is its tap, col_bias, col_sink on a 0.6 V column line, the S/H
* (tracking) and the OTA (inputs at VCM). Column 15 is the far end of VBR.
* Column 16 is the same load fed by an ideal 2 uA source, for col_bias's own
* wake. PD plan: two flush rows (1.68 us each, 7.8 us slots), a third row
* held awake, a 12 ms power-down, and a fourth row held awake.
.option gmin=1e-16
* The trapezoidal rule rang from point to point on the sink current through
* the ideal column-line source; gear does not.
.option method=gear
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/column.spice

* ---- timing ------------------------------------------------------------------
.param tpower=0.5u tslot=7.8u trow=1.68u
.param tf1=1u tf2={tf1 + tslot} t3={tf1 + 2*tslot} t3end={t3 + 12u}
.param thold=12m t4={t3end + thold} t4end={t4 + 10u}

* ---- bias loads of one column -----------------------------------------------------
.subckt bias_load IBIAS PD VDD VDDB VDDL VSS COL
xbuf  PD VSS VSS VDDL VDDL pd_buf sky130_fd_sc_hd__buf_2
xbias IBIAS pd_buf VBN VBNC VBP VBPC VDDB VSS col_bias
xsink COL VBN VBNC VSS col_sink
xsh   COL VDD VDD OUT1 OUT2 VBP pd_buf VDD VSS sh
xota  VCM VCM OUT VBN VBNC VBP VBPC pd_buf VDD VSS ota
vvcm  VCM VSS 0.6
cout  OUT VSS 0.5p
.ends bias_load

.subckt tapped_load VBR PD VDD VDDB VDDL VSS COL
xtap  ibias VBR VDDB col_tap
xload ibias PD VDD VDDB VDDL VSS COL bias_load
.ends tapped_load

* ---- supplies ----------------------------------------------------------------
* vddb feeds the bias branches (bias_ref, taps, col_bias) and the bench
* current, vdd the S/H and OTA, vddl the kit buffers.
vddb vddb 0 pwl(0 0 {tpower} {vdd})
vdd  vdd  0 pwl(0 0 {tpower} {vdd})
vddl vddl 0 pwl(0 0 {tpower} {vdd})
ibias vddb ibias pwl(0 0 {tpower} 2u)

vpd pd 0 pwl(0 {vdd} {tf1} {vdd} {tf1+2n} 0 {tf1+trow} 0 {tf1+trow+2n} {vdd}
+ {tf2} {vdd} {tf2+2n} 0 {tf2+trow} 0 {tf2+trow+2n} {vdd}
+ {t3} {vdd} {t3+2n} 0 {t3end} 0 {t3end+2n} {vdd}
+ {t4} {vdd} {t4+2n} 0)

* ---- reference --------------------------------------------------------------------
xbufr pd 0 0 vddl vddl pdr_buf sky130_fd_sc_hd__buf_2
xref  ibias pdr_buf vbr0 vddb 0 bias_ref

* ---- VBR line: 16 pitches of 12.84 um, metal2 0.14 um wide --------------------------
* 0.125 ohm/sq gives 11.5 ohm a pitch; 1.5 fF a pitch with its neighbours (estimate)
.param rpitch=11.5 cpitch=1.5f
r0  vbr0  vbr1  {rpitch}
r1  vbr1  vbr2  {rpitch}
r2  vbr2  vbr3  {rpitch}
r3  vbr3  vbr4  {rpitch}
r4  vbr4  vbr5  {rpitch}
r5  vbr5  vbr6  {rpitch}
r6  vbr6  vbr7  {rpitch}
r7  vbr7  vbr8  {rpitch}
r8  vbr8  vbr9  {rpitch}
r9  vbr9  vbr10 {rpitch}
r10 vbr10 vbr11 {rpitch}
r11 vbr11 vbr12 {rpitch}
r12 vbr12 vbr13 {rpitch}
r13 vbr13 vbr14 {rpitch}
r14 vbr14 vbr15 {rpitch}
c0  vbr1  0 {cpitch}
c1  vbr2  0 {cpitch}
c2  vbr3  0 {cpitch}
c3  vbr4  0 {cpitch}
c4  vbr5  0 {cpitch}
c5  vbr6  0 {cpitch}
c6  vbr7  0 {cpitch}
c7  vbr8  0 {cpitch}
c8  vbr9  0 {cpitch}
c9  vbr10 0 {cpitch}
c10 vbr11 0 {cpitch}
c11 vbr12 0 {cpitch}
c12 vbr13 0 {cpitch}
c13 vbr14 0 {cpitch}
c14 vbr15 0 {cpitch}

* ---- sixteen columns ----------------------------------------------------------------
x0  vbr1  pd vdd vddb vddl 0 col0  tapped_load
x1  vbr2  pd vdd vddb vddl 0 col1  tapped_load
x2  vbr3  pd vdd vddb vddl 0 col2  tapped_load
x3  vbr4  pd vdd vddb vddl 0 col3  tapped_load
x4  vbr5  pd vdd vddb vddl 0 col4  tapped_load
x5  vbr6  pd vdd vddb vddl 0 col5  tapped_load
x6  vbr7  pd vdd vddb vddl 0 col6  tapped_load
x7  vbr8  pd vdd vddb vddl 0 col7  tapped_load
x8  vbr9  pd vdd vddb vddl 0 col8  tapped_load
x9  vbr10 pd vdd vddb vddl 0 col9  tapped_load
x10 vbr11 pd vdd vddb vddl 0 col10 tapped_load
x11 vbr12 pd vdd vddb vddl 0 col11 tapped_load
x12 vbr13 pd vdd vddb vddl 0 col12 tapped_load
x13 vbr14 pd vdd vddb vddl 0 col13 tapped_load
x14 vbr15 pd vdd vddb vddl 0 col14 tapped_load
x15 vbr16 pd vdd vddb vddl 0 col15 tapped_load
r15 vbr15 vbr16 {rpitch}
c15 vbr16 0 {cpitch}
vcol0  col0  0 0.6
vcol1  col1  0 0.6
vcol2  col2  0 0.6
vcol3  col3  0 0.6
vcol4  col4  0 0.6
vcol5  col5  0 0.6
vcol6  col6  0 0.6
vcol7  col7  0 0.6
vcol8  col8  0 0.6
vcol9  col9  0 0.6
vcol10 col10 0 0.6
vcol11 col11 0 0.6
vcol12 col12 0 0.6
vcol13 col13 0 0.6
vcol14 col14 0 0.6
vcol15 col15 0 0.6

* ---- ideal-source column, outside the slice's supplies -------------------------------
vddi vddi 0 pwl(0 0 {tpower} {vdd})
ibiasi vddi ibiasi pwl(0 0 {tpower} 2u)
xideal ibiasi pd vddi vddi vddl 0 coli bias_load
vcoli coli 0 0.6

.save v(pd) v(vbr0) v(vbr16) v(x15.xload.vbp) v(xideal.vbp) i(vcol15) i(vcoli) vddb#branch
* The maximum step is set apart from the print step: ngspice would cap it at 2 ns.
.tran 2n {t4end} 0 10u

.control
set num_threads=1
echo "gmin = 1e-16"
run

let vh = 0.5*v(pd)[0]
let isink = -i(vcol15)
let isinki = -i(vcoli)
let vbp = v(x15.xload.vbp)
let vbpi = v(xideal.vbp)
let vbr = v(vbr16)
let nfail = 0

* ---- releases and power-down entries, from PD itself ----------------------------------
let tr1 = -1
let tr3 = -1
let tr4 = -1
let tpd3 = -1
let tpd2 = -1
meas tran tr1 when v(pd)=$&vh fall=1
meas tran tpd2 when v(pd)=$&vh rise=2
meas tran tr3 when v(pd)=$&vh fall=3
meas tran tpd3 when v(pd)=$&vh rise=3
meas tran tr4 when v(pd)=$&vh fall=4
if tr1 < 0 | tpd2 < 0 | tr3 < 0 | tpd3 < 0 | tr4 < 0
  echo "slice_bias: a PD edge was not found; no figure"
  let nfail = 1
end

if nfail = 0
  * ---- awake values: end of rows 3 and 4 -------------------------------------------------
  let ta3 = tpd3 - 0.1u
  let ta4 = time[length(time)-1] - 0.1u
  let i3 = -1
  let v3 = -1
  let b3 = -1
  let i4 = -1
  let v4 = -1
  let b4 = -1
  let ii4 = -1
  let vi4 = -1
  meas tran i3 find isink at=$&ta3
  meas tran v3 find vbp at=$&ta3
  meas tran b3 find vbr at=$&ta3
  meas tran i4 find isink at=$&ta4
  meas tran v4 find vbp at=$&ta4
  meas tran b4 find vbr at=$&ta4
  meas tran ii4 find isinki at=$&ta4
  meas tran vi4 find vbpi at=$&ta4
  if i3 <= 0 | v3 <= 0 | b3 <= 0 | i4 <= 0 | v4 <= 0 | b4 <= 0 | ii4 <= 0 | vi4 <= 0
    echo "slice_bias: an awake value was not found; no figure"
    let nfail = 1
  end
end

if nfail = 0
  let isink_awake_ua = 1e6*i4
  let vbp_awake_v = v4
  let vbr_awake_v = b4
  let isink_ideal_ua = 1e6*ii4
  echo "isink_awake_ua = $&isink_awake_ua"
  echo "isink_ideal_ua = $&isink_ideal_ua"
  echo "vbp_awake_v = $&vbp_awake_v"
  echo "vbr_awake_v = $&vbr_awake_v"

  * ---- row 4, after the 12 ms power-down: last time outside 1 % --------------------------
  let win4 = time ge tr4
  let out_i = (abs(isink/i4 - 1) gt 0.01) * win4
  let out_v = (abs(vbp/v4 - 1) gt 0.01) * win4
  let out_ii = (abs(isinki/ii4 - 1) gt 0.01) * win4
  let out_vi = (abs(vbpi/vi4 - 1) gt 0.01) * win4
  let out_b = (abs(vbr - b4) gt 1m) * win4
  let isink_settle_us = 1e6*(vecmax(out_i*time) - tr4)
  let vbp_settle_us = 1e6*(vecmax(out_v*time) - tr4)
  let isink_ideal_settle_us = 1e6*(vecmax(out_ii*time) - tr4)
  let vbp_ideal_settle_us = 1e6*(vecmax(out_vi*time) - tr4)
  let vbr_settle_us = 1e6*(vecmax(out_b*time) - tr4)
  echo "isink_settle_us = $&isink_settle_us"
  echo "vbp_settle_us = $&vbp_settle_us"
  echo "isink_ideal_settle_us = $&isink_ideal_settle_us"
  echo "vbp_ideal_settle_us = $&vbp_ideal_settle_us"

  * ---- VBR through the power-down and at the wake ----------------------------------------
  * The hold starts 1 us after PD, once the taps' drains have reached VDD.
  let th0 = tpd3 + 1u
  let th1 = tr4 - 1n
  let tw1 = tr4 + 1.68u
  let bh0 = -1
  let bh1 = -1
  let bmin = -1
  let bmax = -1
  meas tran bh0 find vbr at=$&th0
  meas tran bh1 find vbr at=$&th1
  meas tran bmin min vbr from=$&tr4 to=$&tw1
  meas tran bmax max vbr from=$&tr4 to=$&tw1
  if bh0 <= 0 | bh1 <= 0 | bmin <= 0 | bmax <= 0
    echo "slice_bias: a VBR sample was not found; no figure"
  else
    let vbr_pd_step_mv = 1000*(bh0 - b3)
    let vbr_drift_mv = 1000*(bh1 - bh0)
    let vbr_wake_low_mv = 1000*(bmin - b4)
    let vbr_wake_high_mv = 1000*(bmax - b4)
    echo "vbr_pd_step_mv = $&vbr_pd_step_mv"
    echo "vbr_drift_mv = $&vbr_drift_mv"
    echo "vbr_wake_low_mv = $&vbr_wake_low_mv"
    echo "vbr_wake_high_mv = $&vbr_wake_high_mv"
    echo "vbr_settle_us = $&vbr_settle_us"
  end

  * ---- power-down supply current of the bias branches, last 1 ms of the hold -------------
  let tq0 = tr4 - 1m
  let iq = 1
  meas tran iq avg vddb#branch from=$&tq0 to=$&th1
  if iq > 0
    echo "slice_bias: the supply average failed; no figure"
  else
    let idd_pd_na = -1e9*iq
    echo "idd_pd_na = $&idd_pd_na"
  end

  * ---- first power-up: VBR unheld, two flush rows, then row 3 ----------------------------
  let tf2e = tpd2 - 1n
  let bf2 = -1
  meas tran bf2 find vbr at=$&tf2e
  let win3 = (time ge tr3) * (time le tpd3)
  let out_i3 = (abs(isink/i3 - 1) gt 0.01) * win3
  let out_v3 = (abs(vbp/v3 - 1) gt 0.01) * win3
  let first_isink_settle_us = 1e6*(vecmax(out_i3*time) - tr3)
  let first_vbp_settle_us = 1e6*(vecmax(out_v3*time) - tr3)
  if bf2 <= 0
    echo "slice_bias: VBR at the end of the second flush row was not found; no figure"
  else
    let first_vbr_err_mv = 1000*(bf2 - b3)
    echo "first_vbr_err_mv = $&first_vbr_err_mv"
  end
  echo "first_isink_settle_us = $&first_isink_settle_us"
  echo "first_vbp_settle_us = $&first_vbp_settle_us"
end
.endc
.end
