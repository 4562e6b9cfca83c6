crosstalk: held values of an inner column of the tile against a step of its neighbours' column lines during S2
* =============================================================================
* tile_crosstalk.spice: neighbour step coupled into column 7's hold nodes
* =============================================================================
.option gmin=1e-16 klu
.include tile_harness.spice

* ---- levels ------------------------------------------------------------------------
* Column 7 holds its reset level on both capacitors. Columns 6 and 8 fall by
* vstep 40 ns into S2, driven by sources, so the step is exactly the same at
* every corner; the other columns stay at col_hi. The deck runs twice, with
* and without the step, and the post script takes the difference.
.param fd_rst={vdd + 0.025}
.param col_hi=0.8 vstep=0.5
.param tstep={t0 + 1.00u}
.param tstop={t0 + trow}

* ---- column 7: the pixel follower, the sink and the other rows -----------------------
vfd   fd_src 0 pwl(0 0 {tpower} {fd_rst})
rfd   fd_src fd 1k
vbsel bsel   0 pwl(0 0 {tpower} {vdd})
xmsf  vdd fd sfs 0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel sfs bsel col_7 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows col_7 vdd 0 rows_load
xsink col_7 vbn_7 vbnc_7 0 col_sink

* ---- neighbours, stepped -----------------------------------------------------------------
vcol_6  col_6  0 pwl(0 0 {tpower} {col_hi} {tstep} {col_hi} {tstep + tr} {col_hi - vstep})
vcol_8  col_8  0 pwl(0 0 {tpower} {col_hi} {tstep} {col_hi} {tstep + tr} {col_hi - vstep})

* ---- other columns, static ------------------------------------------------------------------
vcol_0  col_0  0 pwl(0 0 {tpower} {col_hi})
vcol_1  col_1  0 pwl(0 0 {tpower} {col_hi})
vcol_2  col_2  0 pwl(0 0 {tpower} {col_hi})
vcol_3  col_3  0 pwl(0 0 {tpower} {col_hi})
vcol_4  col_4  0 pwl(0 0 {tpower} {col_hi})
vcol_5  col_5  0 pwl(0 0 {tpower} {col_hi})
vcol_9  col_9  0 pwl(0 0 {tpower} {col_hi})
vcol_10 col_10 0 pwl(0 0 {tpower} {col_hi})
vcol_11 col_11 0 pwl(0 0 {tpower} {col_hi})
vcol_12 col_12 0 pwl(0 0 {tpower} {col_hi})
vcol_13 col_13 0 pwl(0 0 {tpower} {col_hi})
vcol_14 col_14 0 pwl(0 0 {tpower} {col_hi})
vcol_15 col_15 0 pwl(0 0 {tpower} {col_hi})

.save v(vdd) v(s2) v(col_6) v(col_7) v(col_8) v(xtile.xsh7.h1) v(xtile.xsh7.h2)
.tran 2n {tstop} 0 20n

.control
set num_threads=1
echo "gmin = 1e-16"
let tbefore = 2e-6 + 0.99e-6
let tread = 2e-6 + 1.64e-6
foreach step 0.5 0
  alterparam vstep = $step
  reset
  run
  * Hold nodes against column 7's own line, in mV: meas keeps seven digits.
  let rel1 = (v(xtile.xsh7.h1) - v(col_7)) * 1e3
  let rel2 = (v(xtile.xsh7.h2) - v(col_7)) * 1e3
  let c6a = -1
  let c6b = -1
  let c8a = -1
  let c8b = -1
  let c7 = -1
  let dh1 = -1e3
  let dh2 = -1e3
  meas tran c6a find v(col_6) at=$&tbefore
  meas tran c6b find v(col_6) at=$&tread
  meas tran c8a find v(col_8) at=$&tbefore
  meas tran c8b find v(col_8) at=$&tread
  meas tran c7 find v(col_7) at=$&tread
  meas tran dh1 find rel1 at=$&tread
  meas tran dh2 find rel2 at=$&tread
  if c6a < 0 | c6b < 0 | c8a < 0 | c8b < 0 | c7 < 0 | dh1 < -999 | dh2 < -999
    echo "crosstalk: a measure found nothing"
    echo "xt_run broken"
  else
    let step6 = c6a - c6b
    let step8 = c8a - c8b
    echo "xt_run $step $&step6 $&step8 $&c7 $&dh1 $&dh2"
  end
end
.endc
.end
