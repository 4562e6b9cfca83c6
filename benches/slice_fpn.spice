slice_fpn: column offsets of the whole slice at two light levels
* =============================================================================
* slice_fpn.spice: column fixed-pattern noise of the slice under mismatch
* =============================================================================
* Every column sees the same light. A normal read at each of two levels gives
* each column's offset: its CDS output referred to the column line, less the
* swing on its own column line, so the pixel's spread stays out of it. The
* figures are the sigma over the sixteen columns of one mismatch draw. Too
* long for CI (make slice-fpn).
*   read  mode    light
*   R0    flush   level A
*   R1    normal  level A (1.5 pA a 1 ms frame, about 45 mV of COL)
*   R2    normal  level B (6 pA a 1 ms frame, about 185 mV of COL)
.option gmin=1e-16
.option klu
.include ../spice/slice.spice
.include read_harness.spice

* ---- frame plan --------------------------------------------------------------------
.param tframe=20u t0=1u
.param kf={1m/tframe}
.param ia={1.5p*kf} ib={6p*kf}
.param tlevel={t0 + tframe + 2u}
.param tstop={t0 + 2*tframe + 2.6u}

* ---- sequencer inputs ----------------------------------------------------------------
vclk_en  clk_en_src  0 pulse(0 {vdd} {t0-200n} 2n 2n 3u {tframe})
vrst_n   rst_n_src   0 pwl(0 0 {tpower} 0 {tpower+2n} {vdd})
vstart   start_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vframe   frame_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vrestart restart_src 0 0
vmode    mode_src    0 0

* ---- the slice, uniform light ----------------------------------------------------------
xslice vdd 0 ibias pd sel tx rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo
+ pdn0 pdn1 pdn2 pdn3 pdn4 pdn5 pdn6 pdn7 pdn8 pdn9 pdn10 pdn11 pdn12 pdn13 pdn14 pdn15
+ vout0 vout1 vout2 vout3 vout4 vout5 vout6 vout7 vout8 vout9 vout10 vout11 vout12 vout13 vout14 vout15
+ flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 flag8 flag9 flag10 flag11 flag12 flag13 flag14 flag15
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 slice
ilight0  pdn0  0 pwl(0 0 {tpower} {ia} {tlevel} {ia} {tlevel+0.1u} {ib})
ilight1  pdn1  0 pwl(0 0 {tpower} {ia} {tlevel} {ia} {tlevel+0.1u} {ib})
ilight2  pdn2  0 pwl(0 0 {tpower} {ia} {tlevel} {ia} {tlevel+0.1u} {ib})
ilight3  pdn3  0 pwl(0 0 {tpower} {ia} {tlevel} {ia} {tlevel+0.1u} {ib})
ilight4  pdn4  0 pwl(0 0 {tpower} {ia} {tlevel} {ia} {tlevel+0.1u} {ib})
ilight5  pdn5  0 pwl(0 0 {tpower} {ia} {tlevel} {ia} {tlevel+0.1u} {ib})
ilight6  pdn6  0 pwl(0 0 {tpower} {ia} {tlevel} {ia} {tlevel+0.1u} {ib})
ilight7  pdn7  0 pwl(0 0 {tpower} {ia} {tlevel} {ia} {tlevel+0.1u} {ib})
ilight8  pdn8  0 pwl(0 0 {tpower} {ia} {tlevel} {ia} {tlevel+0.1u} {ib})
ilight9  pdn9  0 pwl(0 0 {tpower} {ia} {tlevel} {ia} {tlevel+0.1u} {ib})
ilight10 pdn10 0 pwl(0 0 {tpower} {ia} {tlevel} {ia} {tlevel+0.1u} {ib})
ilight11 pdn11 0 pwl(0 0 {tpower} {ia} {tlevel} {ia} {tlevel+0.1u} {ib})
ilight12 pdn12 0 pwl(0 0 {tpower} {ia} {tlevel} {ia} {tlevel+0.1u} {ib})
ilight13 pdn13 0 pwl(0 0 {tpower} {ia} {tlevel} {ia} {tlevel+0.1u} {ib})
ilight14 pdn14 0 pwl(0 0 {tpower} {ia} {tlevel} {ia} {tlevel+0.1u} {ib})
ilight15 pdn15 0 pwl(0 0 {tpower} {ia} {tlevel} {ia} {tlevel+0.1u} {ib})

.save v(vdd) v(s1) v(s2) v(vmark)
.save v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7)
+ v(col8) v(col9) v(col10) v(col11) v(col12) v(col13) v(col14) v(col15)
.save v(vout0) v(vout1) v(vout2) v(vout3) v(vout4) v(vout5) v(vout6) v(vout7)
+ v(vout8) v(vout9) v(vout10) v(vout11) v(vout12) v(vout13) v(vout14) v(vout15)
* The maximum step is set apart from the print step: ngspice would cap it at 2 ns.
.tran 2n {tstop} 0 5u

.control
set num_threads=1
echo "gmin = 1e-16"
run

let vh = 0.5*v(vdd)[length(v(vdd))-1]
let vref_cds = 0.45
let gchain = 1.967
let nfail = 0
let off_a = vector(16)
let off_b = vector(16)
let r = 1
while r <= 2
  let t_1 = -1
  let t_2 = -1
  let t_m = -1
  meas tran t_1 when v(s1)=$&vh fall=$&r
  meas tran t_2 when v(s2)=$&vh fall=$&r
  meas tran t_m when v(vmark)=$&vh fall=$&r
  if t_1 < 0 | t_2 < 0 | t_m < 0
    let nfail = nfail + 1
  else
    let k = 0
    while k < 16
      let vheld = -1
      let vfresh = -1
      let vout_k = -1
      meas tran vheld find v(col$&k) at=$&t_1
      meas tran vfresh find v(col$&k) at=$&t_2
      meas tran vout_k find v(vout$&k) at=$&t_m
      if vheld < 0 | vfresh < 0 | vout_k < 0
        let nfail = nfail + 1
      end
      let offset_mv = 1000*((vout_k - vref_cds)/gchain - (vheld - vfresh))
      let swing_mv = 1000*(vheld - vfresh)
      echo "column $&k read $&r: swing $&swing_mv mV, offset $&offset_mv mV"
      if r = 1
        let off_a[k] = offset_mv
      else
        let off_b[k] = offset_mv
      end
      let k = k + 1
    end
  end
  let r = r + 1
end

if nfail > 0
  echo "slice_fpn: a read or a sample was not found; no figure"
else
  let mean_a = mean(off_a)
  let mean_b = mean(off_b)
  let fpn_a = sqrt(mean((off_a - mean_a)^2)*16/15)
  let fpn_b = sqrt(mean((off_b - mean_b)^2)*16/15)
  echo "offset_mean_a_mv = $&mean_a"
  echo "offset_mean_b_mv = $&mean_b"
  echo "fpn_a_mv = $&fpn_a"
  echo "fpn_b_mv = $&fpn_b"
end
.endc
.end
