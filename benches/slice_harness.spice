* =============================================================================
* slice_harness.spice: scene, sequencer and checks of a slice read
* =============================================================================
* Included by the slice benches after they place the slice's columns on the
* nodes below and set the control variable fullcols to the columns that have
* a whole readout (a FLAG and a VOUT).
*   node          meaning
*   pdn0..pdn15   each column's photodiode, lit by the bench
*   col0..col15   each column line
*   vout0..15     each readout's output, full columns
*   flag0..15     each window's FLAG, full columns; the others are tied low
*   pd_slice      the slice's PD: the sequencer's, held low by the bench
*                 for the awake reference read
*
* One read a frame, 20 us frames, clock parked in between; the light keeps
* the charge of a 1 ms frame.
*   read  mode        PD            scene
*   R0    flush       from PD       base
*   R1    normal      from PD       base     brings each photodiode to the
*                                            state that a normal read leaves
*   R2    normal      woken from PD base     CDS checks, settle_us against R3
*   R3    normal      held awake    base     CDS checks, the awake reference
*   R4    difference  woken from PD moved    every column but 14 brighter by
*                                            at least 100 mV of COL; flags
*                                            exactly on the moved full columns
* R1 is there because a flush leaves the photodiode fully reset and a normal
* read leaves it with the charge that its transfer lags by: a read after a
* flush and the read after it differ by about 1 % of their swing.

.include read_harness.spice

* ---- frame plan --------------------------------------------------------------------
.param tframe=20u t0=1u
.param kf={1m/tframe}
.param tmove={t0 + 3*tframe + 2u}
.param tstop={t0 + 4*tframe + 2.6u}

* ---- sequencer inputs ----------------------------------------------------------------
vclk_en  clk_en_src  0 pulse(0 {vdd} {t0-200n} 2n 2n 3u {tframe})
vrst_n   rst_n_src   0 pwl(0 0 {tpower} 0 {tpower+2n} {vdd})
vstart   start_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vframe   frame_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vrestart restart_src 0 0
vmode    mode_src    0 pwl(0 0 {t0+3.5*tframe} 0 {t0+3.5*tframe+2n} {vdd})

* ---- awake hold: PD stays low from inside R2 to the end of R3 ------------------------
vawake awake_src 0 pwl(0 {vdd} {t0+2*tframe+1u} {vdd} {t0+2*tframe+1.002u} 0
+                      {t0+3*tframe+2.5u} 0 {t0+3*tframe+2.502u} {vdd})
rawake awake_src awake_n 1k
xpd_gate pd awake_n 0 0 vdd vdd pd_slice sky130_fd_sc_hd__and2_1

* ---- scene: base light 1.0 to 4.0 pA a 1 ms frame over the columns -------------------
* In R4 every column but the victim, 14, is brighter by 7.5 pA at column 0 down to
* 6.0 pA at column 15, so that each moves 100 mV or more of COL at ss_cold and
* the brightest stays inside VOUT's range at every corner.
.param ib0={1.0p*kf} ib1={1.2p*kf} ib2={1.4p*kf} ib3={1.6p*kf} ib4={1.8p*kf} ib5={2.0p*kf}
.param ib6={2.2p*kf} ib7={2.4p*kf} ib8={2.6p*kf} ib9={2.8p*kf} ib10={3.0p*kf} ib11={3.2p*kf}
.param ib12={3.4p*kf} ib13={3.6p*kf} ib14={3.8p*kf} ib15={4.0p*kf}
.param is0={7.5p*kf} is1={7.4p*kf} is2={7.3p*kf} is3={7.2p*kf} is4={7.1p*kf} is5={7.0p*kf}
.param is6={6.9p*kf} is7={6.8p*kf} is8={6.7p*kf} is9={6.6p*kf} is10={6.5p*kf} is11={6.4p*kf}
.param is12={6.3p*kf} is13={6.2p*kf} is14={0p*kf} is15={6.0p*kf}
ilight0  pdn0  0 pwl(0 0 {tpower} {ib0} {tmove} {ib0} {tmove+0.1u} {ib0+is0})
ilight1  pdn1  0 pwl(0 0 {tpower} {ib1} {tmove} {ib1} {tmove+0.1u} {ib1+is1})
ilight2  pdn2  0 pwl(0 0 {tpower} {ib2} {tmove} {ib2} {tmove+0.1u} {ib2+is2})
ilight3  pdn3  0 pwl(0 0 {tpower} {ib3} {tmove} {ib3} {tmove+0.1u} {ib3+is3})
ilight4  pdn4  0 pwl(0 0 {tpower} {ib4} {tmove} {ib4} {tmove+0.1u} {ib4+is4})
ilight5  pdn5  0 pwl(0 0 {tpower} {ib5} {tmove} {ib5} {tmove+0.1u} {ib5+is5})
ilight6  pdn6  0 pwl(0 0 {tpower} {ib6} {tmove} {ib6} {tmove+0.1u} {ib6+is6})
ilight7  pdn7  0 pwl(0 0 {tpower} {ib7} {tmove} {ib7} {tmove+0.1u} {ib7+is7})
ilight8  pdn8  0 pwl(0 0 {tpower} {ib8} {tmove} {ib8} {tmove+0.1u} {ib8+is8})
ilight9  pdn9  0 pwl(0 0 {tpower} {ib9} {tmove} {ib9} {tmove+0.1u} {ib9+is9})
ilight10 pdn10 0 pwl(0 0 {tpower} {ib10} {tmove} {ib10} {tmove+0.1u} {ib10+is10})
ilight11 pdn11 0 pwl(0 0 {tpower} {ib11} {tmove} {ib11} {tmove+0.1u} {ib11+is11})
ilight12 pdn12 0 pwl(0 0 {tpower} {ib12} {tmove} {ib12} {tmove+0.1u} {ib12+is12})
ilight13 pdn13 0 pwl(0 0 {tpower} {ib13} {tmove} {ib13} {tmove+0.1u} {ib13+is13})
ilight14 pdn14 0 pwl(0 0 {tpower} {ib14} {tmove} {ib14} {tmove+0.1u} {ib14+is14})
ilight15 pdn15 0 pwl(0 0 {tpower} {ib15} {tmove} {ib15} {tmove+0.1u} {ib15+is15})

* ---- checks ---------------------------------------------------------------------------
.control
set num_threads=1
echo "gmin = 1e-16"
run

let vh = 0.5*v(vdd)[length(v(vdd))-1]
let vref_cds = 0.45
let vref_dif = 0.8
let gchain = 1.967
let tol = 5m
let errors = 0
let nfail = 0

* ---- read instants: R1 to R4 have S1, S2 and a marker; R0 has none ------------------
let ts1 = vector(5)
let ts2 = vector(5)
let tmark = vector(5)
let tamp = vector(5)
let r = 1
while r <= 4
  let t_s1 = -1
  let t_s2 = -1
  let t_mark = -1
  let t_amp = -1
  meas tran t_s1 when v(s1)=$&vh fall=$&r
  meas tran t_s2 when v(s2)=$&vh fall=$&r
  meas tran t_mark when v(vmark)=$&vh fall=$&r
  meas tran t_amp when v(amp)=$&vh fall=$&r
  if t_s1 < 0 | t_s2 < 0 | t_mark < 0 | t_amp < 0
    let nfail = nfail + 1
  end
  let ts1[r] = t_s1
  let ts2[r] = t_s2
  let tmark[r] = t_mark
  let tamp[r] = t_amp
  let r = r + 1
end
* the slice's PD releases: R0, R1, R2 and R4 (R3 is held awake)
let tpd2 = -1
let tflag = -1
meas tran tpd2 when v(pd_slice)=$&vh fall=3
meas tran tflag when v(fmark)=$&vh fall=4
if tpd2 < 0 | tflag < 0
  let nfail = nfail + 1
end

if nfail > 0
  echo "slice: a read or its markers were not found; no figure"
else
  * ---- every column line moves by 100 mV or more in R4, but the victim's -------------
  let k = 0
  while k < 16
    let fresh3 = -1
    let fresh4 = -1
    let t3 = ts2[3]
    let t4 = ts2[4]
    meas tran fresh3 find v(col$&k) at=$&t3
    meas tran fresh4 find v(col$&k) at=$&t4
    let change_mv = 1000*(fresh4 - fresh3)
    echo "change_mv_c$&k = $&change_mv"
    if k = 14
      if abs(change_mv) > 10
        echo "slice check failed: the victim's column line moves $&change_mv mV"
        let errors = errors + 1
      end
    else
      if abs(change_mv) < 100
        echo "slice check failed: column $&k moves $&change_mv mV, under 100 mV"
        let errors = errors + 1
      end
    end
    let k = k + 1
  end

  * ---- full columns: CDS in R2 and R3, difference in R4 -------------------------------
  let settle_worst = 0
  let settled = 1
  foreach c $fullcols
    let out = vector(5)
    let held = vector(5)
    let fresh = vector(5)
    let r = 2
    while r <= 4
      let t_1 = ts1[r]
      let t_2 = ts2[r]
      let t_m = tmark[r]
      let vheld = -1
      let vfresh = -1
      let vout_r = -1
      meas tran vheld find v(col$c) at=$&t_1
      meas tran vfresh find v(col$c) at=$&t_2
      meas tran vout_r find v(vout$c) at=$&t_m
      let held[r] = vheld
      let fresh[r] = vfresh
      let out[r] = vout_r
      let r = r + 1
    end
    let swing1 = held[2] - fresh[2]
    let swing2 = held[3] - fresh[3]
    let cds1 = (out[2] - vref_cds)/gchain
    let cds2 = (out[3] - vref_cds)/gchain
    let cds1_mv = 1000*cds1
    let cds2_mv = 1000*cds2
    echo "cds_woken_mv_c$c = $&cds1_mv"
    echo "cds_awake_mv_c$c = $&cds2_mv"
    if abs(cds1 - swing1) > tol + 0.03*abs(swing1)
      echo "slice check failed: column $c R2 CDS $&cds1 V against swing $&swing1 V"
      let errors = errors + 1
    end
    if abs(cds2 - swing2) > tol + 0.03*abs(swing2)
      echo "slice check failed: column $c R3 CDS $&cds2 V against swing $&swing2 V"
      let errors = errors + 1
    end
    let seen = held[4] - fresh[4]
    let diff = (out[4] - vref_dif)/gchain
    let diff_mv = 1000*diff
    echo "diff_mv_c$c = $&diff_mv"
    if $c = 14
      if abs(diff) > 20m
        echo "slice check failed: the victim's difference is $&diff_mv mV"
        let errors = errors + 1
      end
      echo "victim_diff_mv = $&diff_mv"
      let victim_vout = out[4]
      echo "victim_vout_v = $&victim_vout"
    else
      if abs(diff - seen) > tol + 0.03*abs(seen)
        echo "slice check failed: column $c difference $&diff V against $&seen V on the column"
        let errors = errors + 1
      end
    end

    * settling of R2 from the PD release against R3, the awake read
    let awake = out[3]
    let woken = out[2]
    let final_uv = 1e6*(woken - awake)
    echo "final_diff_uv_c$c = $&final_uv"
    if abs(woken - awake) > 1m
      echo "slice: column $c reads $&final_uv uV from its awake value"
      let settled = 0
    else
      let tend = tmark[2]
      let inwin = (time ge tpd2) * (time le tend)
      let outside = (abs(v(vout$c) - awake) gt 1m) * inwin
      let tlast = vecmax(outside * time)
      let settle_c = 0
      if tlast > tpd2
        let settle_c = 1e6*(tlast - tpd2)
      end
      echo "settle_us_c$c = $&settle_c"
      if settle_c > settle_worst
        let settle_worst = settle_c
      end
    end
  end

  * ---- flags after R4: set exactly on the moved full columns ---------------------------
  let k = 0
  while k < 16
    let moved_k = -1
    meas tran moved_k find v(moved$&k) at=$&tflag
    let want = 0
    foreach c $fullcols
      if $c = $&k
        if $c <> 14
          let want = 1
        end
      end
    end
    let got = moved_k gt vh
    if moved_k < -0.5
      echo "slice check failed: moved bit of column $&k was not found"
      let errors = errors + 1
    end
    if got <> want
      echo "slice check failed: column $&k moved = $&got, expected $&want"
      let errors = errors + 1
    end
    let k = k + 1
  end
  let wake_r4 = -1
  meas tran wake_r4 find v(wake) at=$&tflag
  if wake_r4 < vh
    echo "slice check failed: wake is low after R4"
    let errors = errors + 1
  end

  * ---- thresholds at the decision: R4's CMP and 10 ns after ----------------------------
  let tc = tmark[4]
  let tc10 = tc + 10n
  let hi0 = -1
  let lo0 = -1
  meas tran hi0 find v(vth_hi) at=$&tc
  meas tran lo0 find v(vth_lo) at=$&tc
  meas tran hi_max max v(vth_hi) from=$&tc to=$&tc10
  meas tran hi_min min v(vth_hi) from=$&tc to=$&tc10
  meas tran lo_max max v(vth_lo) from=$&tc to=$&tc10
  meas tran lo_min min v(vth_lo) from=$&tc to=$&tc10
  let vth_move = max(max(hi_max - hi0, hi0 - hi_min), max(lo_max - lo0, lo0 - lo_min))
  let vth_move_mv = 1000*vth_move
  echo "vth_move_mv = $&vth_move_mv"
  if vth_move > 1m
    echo "slice check failed: a threshold moves $&vth_move_mv mV at the decision"
    let errors = errors + 1
  end

  echo "errors = $&errors"
  if settled > 0
    echo "settle_us = $&settle_worst"
  else
    echo "slice: a woken column is more than 1 mV from its awake read; no settle_us"
  end
end
.endc
