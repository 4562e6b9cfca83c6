sh_lin: linear range of column 7's S/H in the tile, its neighbours on the opposite ramp
* =============================================================================
* tile_lin.spice: CDS samples of an inner column of the tile
* =============================================================================
.option gmin=1e-16 klu
.include tile_harness.spice

* ---- row plan ----------------------------------------------------------------------
* Row k samples the reset level on S1 and a lower level on S2, as in the single
* S/H's bench, at six fractions of the per-supply span instead of twenty
* even steps. The fractions put one swing between 250 and 300 mV at each
* corner, which the range measurement needs. Every other column takes the
* same levels in the opposite order, so column 7's neighbours move most when
* it moves least.
.param nrow=6
.param tstop={t0 + nrow*trow}
.param col_rst={0.62 + 1.06*(vdd - 1.62)}
.param fd_rst={vdd + 0.025}
.param span={(col_rst - 0.20)/0.85}
.param f0=0
.param f1=0.19
.param f2=0.38
.param f3=0.54
.param f4=0.90
.param f5=1.0

* ---- column lines: pixel follower and select, sink and the 127 other rows ---------
vfd fd_src 0 pwl(
+ 0 0 {tpower} {fd_rst}
+ {t0+0*trow+0.86u} {fd_rst} {t0+0*trow+0.88u} {fd_rst-f0*span} {t0+0*trow+1.80u} {fd_rst-f0*span} {t0+0*trow+1.82u} {fd_rst}
+ {t0+1*trow+0.86u} {fd_rst} {t0+1*trow+0.88u} {fd_rst-f1*span} {t0+1*trow+1.80u} {fd_rst-f1*span} {t0+1*trow+1.82u} {fd_rst}
+ {t0+2*trow+0.86u} {fd_rst} {t0+2*trow+0.88u} {fd_rst-f2*span} {t0+2*trow+1.80u} {fd_rst-f2*span} {t0+2*trow+1.82u} {fd_rst}
+ {t0+3*trow+0.86u} {fd_rst} {t0+3*trow+0.88u} {fd_rst-f3*span} {t0+3*trow+1.80u} {fd_rst-f3*span} {t0+3*trow+1.82u} {fd_rst}
+ {t0+4*trow+0.86u} {fd_rst} {t0+4*trow+0.88u} {fd_rst-f4*span} {t0+4*trow+1.80u} {fd_rst-f4*span} {t0+4*trow+1.82u} {fd_rst}
+ {t0+5*trow+0.86u} {fd_rst} {t0+5*trow+0.88u} {fd_rst-f5*span} {t0+5*trow+1.80u} {fd_rst-f5*span} {t0+5*trow+1.82u} {fd_rst}
+ )
rfd fd_src fd 1k
vfdo fdo_src 0 pwl(
+ 0 0 {tpower} {fd_rst}
+ {t0+0*trow+0.86u} {fd_rst} {t0+0*trow+0.88u} {fd_rst-f5*span} {t0+0*trow+1.80u} {fd_rst-f5*span} {t0+0*trow+1.82u} {fd_rst}
+ {t0+1*trow+0.86u} {fd_rst} {t0+1*trow+0.88u} {fd_rst-f4*span} {t0+1*trow+1.80u} {fd_rst-f4*span} {t0+1*trow+1.82u} {fd_rst}
+ {t0+2*trow+0.86u} {fd_rst} {t0+2*trow+0.88u} {fd_rst-f3*span} {t0+2*trow+1.80u} {fd_rst-f3*span} {t0+2*trow+1.82u} {fd_rst}
+ {t0+3*trow+0.86u} {fd_rst} {t0+3*trow+0.88u} {fd_rst-f2*span} {t0+3*trow+1.80u} {fd_rst-f2*span} {t0+3*trow+1.82u} {fd_rst}
+ {t0+4*trow+0.86u} {fd_rst} {t0+4*trow+0.88u} {fd_rst-f1*span} {t0+4*trow+1.80u} {fd_rst-f1*span} {t0+4*trow+1.82u} {fd_rst}
+ {t0+5*trow+0.86u} {fd_rst} {t0+5*trow+0.88u} {fd_rst-f0*span} {t0+5*trow+1.80u} {fd_rst-f0*span} {t0+5*trow+1.82u} {fd_rst}
+ )
rfdo fdo_src fdo 1k
vbsel bsel 0 pwl(0 0 {tpower} {vdd})
xmsf_0   vdd fdo sfs_0  0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_0  sfs_0  bsel col_0  0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows_0  col_0  vdd 0 rows_load
xsink_0  col_0  vbn_0  vbnc_0  0 col_sink
xmsf_1   vdd fdo sfs_1  0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_1  sfs_1  bsel col_1  0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows_1  col_1  vdd 0 rows_load
xsink_1  col_1  vbn_1  vbnc_1  0 col_sink
xmsf_2   vdd fdo sfs_2  0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_2  sfs_2  bsel col_2  0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows_2  col_2  vdd 0 rows_load
xsink_2  col_2  vbn_2  vbnc_2  0 col_sink
xmsf_3   vdd fdo sfs_3  0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_3  sfs_3  bsel col_3  0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows_3  col_3  vdd 0 rows_load
xsink_3  col_3  vbn_3  vbnc_3  0 col_sink
xmsf_4   vdd fdo sfs_4  0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_4  sfs_4  bsel col_4  0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows_4  col_4  vdd 0 rows_load
xsink_4  col_4  vbn_4  vbnc_4  0 col_sink
xmsf_5   vdd fdo sfs_5  0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_5  sfs_5  bsel col_5  0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows_5  col_5  vdd 0 rows_load
xsink_5  col_5  vbn_5  vbnc_5  0 col_sink
xmsf_6   vdd fdo sfs_6  0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_6  sfs_6  bsel col_6  0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows_6  col_6  vdd 0 rows_load
xsink_6  col_6  vbn_6  vbnc_6  0 col_sink
xmsf_7   vdd fd  sfs_7  0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_7  sfs_7  bsel col_7  0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows_7  col_7  vdd 0 rows_load
xsink_7  col_7  vbn_7  vbnc_7  0 col_sink
xmsf_8   vdd fdo sfs_8  0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_8  sfs_8  bsel col_8  0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows_8  col_8  vdd 0 rows_load
xsink_8  col_8  vbn_8  vbnc_8  0 col_sink
xmsf_9   vdd fdo sfs_9  0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_9  sfs_9  bsel col_9  0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows_9  col_9  vdd 0 rows_load
xsink_9  col_9  vbn_9  vbnc_9  0 col_sink
xmsf_10  vdd fdo sfs_10 0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_10 sfs_10 bsel col_10 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows_10 col_10 vdd 0 rows_load
xsink_10 col_10 vbn_10 vbnc_10 0 col_sink
xmsf_11  vdd fdo sfs_11 0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_11 sfs_11 bsel col_11 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows_11 col_11 vdd 0 rows_load
xsink_11 col_11 vbn_11 vbnc_11 0 col_sink
xmsf_12  vdd fdo sfs_12 0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_12 sfs_12 bsel col_12 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows_12 col_12 vdd 0 rows_load
xsink_12 col_12 vbn_12 vbnc_12 0 col_sink
xmsf_13  vdd fdo sfs_13 0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_13 sfs_13 bsel col_13 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows_13 col_13 vdd 0 rows_load
xsink_13 col_13 vbn_13 vbnc_13 0 col_sink
xmsf_14  vdd fdo sfs_14 0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_14 sfs_14 bsel col_14 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows_14 col_14 vdd 0 rows_load
xsink_14 col_14 vbn_14 vbnc_14 0 col_sink
xmsf_15  vdd fdo sfs_15 0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel_15 sfs_15 bsel col_15 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows_15 col_15 vdd 0 rows_load
xsink_15 col_15 vbn_15 vbnc_15 0 col_sink

.save v(vdd) v(s1) v(s2) v(col_6) v(col_7) v(col_8) v(out1_7) v(out2_7)
.tran 2n {tstop} 0 20n

.control
set num_threads=1
echo "gmin = 1e-16"
run

let vh = 0.5*v(vdd)[length(v(vdd))-1]
let nrow = 6
let t0 = 2e-6
let trow = 2e-6
let nfail = 0
let row = 0
while row < nrow
  let k = row + 1
  let tread = t0 + row*trow + 1.64e-6
  let vrst = -1
  let vsig = -1
  let vo1 = -1
  let vo2 = -1
  meas tran vrst find v(col_7) when v(s1)=$&vh fall=$&k
  meas tran vsig find v(col_7) when v(s2)=$&vh fall=$&k
  meas tran vo1 find v(out1_7) at=$&tread
  meas tran vo2 find v(out2_7) at=$&tread
  if vrst < 0 | vsig < 0 | vo1 < 0 | vo2 < 0
    let nfail = nfail + 1
  else
    let swing = vrst - vsig
    let diff = vo1 - vo2
    echo "sh_point $&swing $&diff"
  end
  let row = row + 1
end
if nfail > 0
  echo "sh_lin: $&nfail measures found nothing"
  echo "sh_point broken"
end
.endc
.end
