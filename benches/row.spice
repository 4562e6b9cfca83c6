row: full row read in both modes, sequencer co-simulated
* =============================================================================
* row.spice: wake, two normal reads, static and moving difference reads
* =============================================================================
* One read a frame, 1 ms apart, clock parked in between.
*   read  mode        light         checks
*   R0    flush       base          -
*   R1    normal      base          CDS value, motion clear (mask)
*   R2    normal      base          CDS value, motion clear (mask)
*   R3    difference  base          static: small difference, motion clear
*   R4    difference  base + step   moving: difference follows, motion set
*   R5    difference  base          moving back: motion set
* Every read also checks that VOUT holds within 0.1 mV from CMP until AMP falls.
.option gmin=1e-16
.include column_harness.spice

* ---- frame plan ------------------------------------------------------------------
.param tframe=1m t0=1u
.param ilight=5p istep=3.2p
.param tstop={t0 + 5*tframe + 2.6u}

* ---- sequencer inputs ----------------------------------------------------------------
vclk_en  clk_en_src  0 pulse(0 {vdd} {t0-200n} 2n 2n 3u {tframe})
vrst_n   rst_n_src   0 pwl(0 0 {tpower} 0 {tpower+2n} {vdd})
vstart   start_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vframe   frame_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vrestart restart_src 0 0
vmode    mode_src    0 pwl(0 0 {t0+2.5*tframe} 0 {t0+2.5*tframe+2n} {vdd})

* ---- light: step up for R4, back for R5 ------------------------------------------------
ilight pdn 0 pwl(0 0 {tpower} {ilight} {t0+3*tframe+1.5u} {ilight} {t0+3*tframe+1.6u} {ilight+istep}
+ {t0+4*tframe+1.5u} {ilight+istep} {t0+4*tframe+1.6u} {ilight})

.save v(vdd) v(col) v(vout) v(s1) v(s2) v(amp) v(wake) v(vmark) v(fmark)
+ v(xcol.xunit.xdiff.inn) v(xcol.xunit.xdiff.csb) v(xcol.xunit.xdiff.cfb)
* The maximum step is set apart from the print step: ngspice would cap it at 2 ns.
.tran 2n {tstop} 0 5u

.control
set num_threads=1
echo "gmin = 1e-16"
run

let vh = 0.5*v(vdd)[length(v(vdd))-1]
let vref_cds = 0.45
let vref_dif = 0.8
let gchain = 1.967
let nread = 5
let held = vector(6)
let fresh = vector(6)
let out = vector(6)
let flagv = vector(6)
let drift = vector(6)
let nfail = 0

* ---- per-read samples -------------------------------------------------------------------
let k = 1
while k <= nread
  let ts1 = -1
  let ts2 = -1
  let tamp = -1
  meas tran ts1 when v(s1)=$&vh fall=$&k
  meas tran ts2 when v(s2)=$&vh fall=$&k
  meas tran tamp when v(amp)=$&vh fall=$&k
  if ts1 < 0 | ts2 < 0 | tamp < 0
    let nfail = nfail + 1
  else
    let held[k] = -1
    let fresh[k] = -1
    let out[k] = -1
    let flagv[k] = -1
    meas tran vheld find v(col) when v(s1)=$&vh fall=$&k
    meas tran vfresh find v(col) when v(s2)=$&vh fall=$&k
    * at CMP in difference reads, at the fall of AMP in normal reads
    meas tran vout_k find v(vout) when v(vmark)=$&vh fall=$&k
    meas tran vflag find v(wake) when v(fmark)=$&vh fall=$&k
    * the output must hold from CMP until AMP falls; in a normal read both
    * samples are at the fall of AMP
    meas tran vout_fall find v(vout) when v(amp)=$&vh fall=$&k
    let drift[k] = vout_fall - vout_k
    let held[k] = vheld
    let fresh[k] = vfresh
    let out[k] = vout_k
    if vflag > vh
      let flagv[k] = 1
    else
      let flagv[k] = 0
    end
  end
  let k = k + 1
end

* ---- checks -------------------------------------------------------------------------
if nfail > 0
  echo "row: $&nfail reads were not found; no figure"
else
  let errors = 0
  let tol = 5m
  * normal reads: CDS value against the column swing, motion clear
  let k = 1
  while k <= 2
    let swing = held[k] - fresh[k]
    let cds = (out[k] - vref_cds)/gchain
    if abs(cds - swing) > tol + 0.03*abs(swing)
      echo "row check failed: R$&k CDS $&cds V against swing $&swing V"
      let errors = errors + 1
    end
    if flagv[k] > 0
      echo "row check failed: R$&k motion set in normal mode"
      let errors = errors + 1
    end
    let k = k + 1
  end
  * static difference read
  let diff3 = (out[3] - vref_dif)/gchain
  if abs(diff3) > 20m
    echo "row check failed: R3 static difference $&diff3 V"
    let errors = errors + 1
  end
  if flagv[3] > 0
    echo "row check failed: R3 motion set on a static scene"
    let errors = errors + 1
  end
  * moving difference reads
  let k = 4
  while k <= 5
    let change = fresh[k] - fresh[k-1]
    let seen = held[k] - fresh[k]
    let diff = (out[k] - vref_dif)/gchain
    if abs(change) < 60m
      echo "row check failed: R$&k true change $&change V is under 60 mV"
      let errors = errors + 1
    end
    if abs(diff - seen) > tol + 0.03*abs(seen)
      echo "row check failed: R$&k difference $&diff V against $&seen V on the column"
      let errors = errors + 1
    end
    if flagv[k] < 1
      echo "row check failed: R$&k motion clear on a $&change V change"
      let errors = errors + 1
    end
    let k = k + 1
  end

  * VOUT from CMP to the fall of AMP, every read
  let k = 1
  while k <= nread
    let hold_mv = 1000*drift[k]
    echo "vout_hold_mv_r$&k = $&hold_mv"
    if abs(drift[k]) > 0.1m
      echo "row check failed: R$&k VOUT moves $&hold_mv mV between CMP and the fall of AMP"
      let errors = errors + 1
    end
    let k = k + 1
  end

  let cds_mv = 1000*(out[2] - vref_cds)/gchain
  let swing_mv = 1000*(held[2] - fresh[2])
  let diff_static_mv = 1000*diff3
  let diff_up_mv = 1000*(out[4] - vref_dif)/gchain
  let diff_down_mv = 1000*(out[5] - vref_dif)/gchain
  let flag_static = flagv[3]
  let flag_up = flagv[4]
  let flag_down = flagv[5]
  echo "cds_mv = $&cds_mv"
  echo "swing_mv = $&swing_mv"
  echo "diff_static_mv = $&diff_static_mv"
  echo "diff_up_mv = $&diff_up_mv"
  echo "diff_down_mv = $&diff_down_mv"
  echo "flag_static = $&flag_static"
  echo "flag_up = $&flag_up"
  echo "flag_down = $&flag_down"
  echo "errors = $&errors"
end

* ---- summing node and the plates on it, lowest level after power-up -----------------------
let vtop = 0.999*v(vdd)[length(v(vdd))-1]
meas tran tup when v(vdd)=$&vtop rise=1
meas tran inn_min min v(xcol.xunit.xdiff.inn) from=$&tup
meas tran csb_min min v(xcol.xunit.xdiff.csb) from=$&tup
meas tran cfb_min min v(xcol.xunit.xdiff.cfb) from=$&tup
let inn_min_mv = 1000*inn_min
let csb_min_mv = 1000*csb_min
let cfb_min_mv = 1000*cfb_min
echo "inn_min_mv = $&inn_min_mv"
echo "csb_min_mv = $&csb_min_mv"
echo "cfb_min_mv = $&cfb_min_mv"
.endc
.end
