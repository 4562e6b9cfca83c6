model_gain: differencing stage from driven S/H outputs, both modes
* =============================================================================
* diff_stage.spice: AZ on OUT1, then AMP on OUT2, eight rows
* =============================================================================
* OUT1 and OUT2 come from sources through 5 kOhm, about the output
* resistance of an S/H follower, into 0.1 pF. out_top is the held output at the column's
* reset level; gain.py sets it from the S/H run. Each row holds both levels
* from its start. Row 0 settles the stage; rows 1 to 5 read in normal mode
* and rows 6 to 8 in difference mode.
*   row     1     2     3     4     5     6      7      8
*   OUT1    top   top   top   top   top   top-0.15 top-0.10 top-0.25
*   drop    0     0.06  0.12  0.18  0.24  -0.12  0      0.12     (OUT1 - OUT2)
.option gmin=1e-16
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sc_diff.spice

* ---- row plan --------------------------------------------------------------------
.param tpower=0.5u t0=2u trow=2u
.param tstop={t0 + 9*trow}
.param tr=2n
.param out_top=1.25
.param vcm=0.6 vref_cds=0.45 vref_dif=0.8

* ---- power-up --------------------------------------------------------------------
vdd       vdd          0 pwl(0 0 {tpower} {vdd})
ibias     vdd          ibias pwl(0 0 {tpower} 2u)
vvcm      vcm_src      0 pwl(0 0 {tpower} {vcm})
vvref_cds vref_cds_src 0 pwl(0 0 {tpower} {vref_cds})
vvref_dif vref_dif_src 0 pwl(0 0 {tpower} {vref_dif})
rvcm      vcm_src      vcm      1k
rvref_cds vref_cds_src vref_cds 1k
rvref_dif vref_dif_src vref_dif 1k
xbias ibias pd vbn vbnc vbp vbpc vdd 0 col_bias

* ---- driven outputs of the S/H ----------------------------------------------------------
.param t1={t0+trow} t2={t0+2*trow} t3={t0+3*trow} t4={t0+4*trow}
.param t5={t0+5*trow} t6={t0+6*trow} t7={t0+7*trow} t8={t0+8*trow}
vout1 out1_src 0 pwl(0 0 {tpower} {out_top}
+ {t6} {out_top} {t6+10n} {out_top-0.15}
+ {t7} {out_top-0.15} {t7+10n} {out_top-0.10}
+ {t8} {out_top-0.10} {t8+10n} {out_top-0.25})
vout2 out2_src 0 pwl(0 0 {tpower} {out_top}
+ {t2} {out_top} {t2+10n} {out_top-0.06}
+ {t3} {out_top-0.06} {t3+10n} {out_top-0.12}
+ {t4} {out_top-0.12} {t4+10n} {out_top-0.18}
+ {t5} {out_top-0.18} {t5+10n} {out_top-0.24}
+ {t6} {out_top-0.24} {t6+10n} {out_top-0.03}
+ {t7} {out_top-0.03} {t7+10n} {out_top-0.10}
+ {t8} {out_top-0.10} {t8+10n} {out_top-0.37})
rout1 out1_src out1 5k
rout2 out2_src out2 5k
* the followers' and loads' junctions and the wiring of the S/H outputs
cout1 out1 0 0.1p
cout2 out2 0 0.1p

* ---- controls: sequencer timing, 2 ns edges through 1 kOhm into kit buffers ---------
vaz   az_d   0 pulse(0 {vdd} {t0+0.30u-tr/2} {tr} {tr} {0.98u-tr} {trow})
vamp  amp_d  0 pulse(0 {vdd} {t0+1.30u-tr/2} {tr} {tr} {0.36u-tr} {trow})
vmode mode_d 0 pwl(0 0 {t6} 0 {t6+tr} {vdd})
vpd   pd_d   0 0
raz   az_d   az_i   1k
ramp  amp_d  amp_i  1k
rmode mode_d mode_i 1k
rpd   pd_d   pd_i   1k
xbuf_az   az_i   0 0 vdd vdd az   sky130_fd_sc_hd__buf_2
xbuf_amp  amp_i  0 0 vdd vdd amp  sky130_fd_sc_hd__buf_2
xbuf_mode mode_i 0 0 vdd vdd mode sky130_fd_sc_hd__buf_2
xbuf_pd   pd_i   0 0 vdd vdd pd   sky130_fd_sc_hd__buf_2

* ---- device under test -----------------------------------------------------------------
xdiff out1 out2 az amp mode vcm vref_cds vref_dif vout pd vbn vbnc vbp vbpc vdd 0 sc_diff
* window comparator inputs and VOUT wire (estimate)
cwin  vout 0 50f

.save v(vdd) v(out1) v(out2) v(vout)
.tran 2n {tstop} 0 20n

.control
set num_threads=1
echo "gmin = 1e-16"
run

let t0 = 2e-6
let trow = 2e-6
let nfail = 0
let row = 1
while row <= 8
  let tone = t0 + row*trow + 1.27e-6
  let tread = t0 + row*trow + 1.598e-6
  let vo1 = -1
  let vo2 = -1
  let vo = -1
  meas tran vo1 find v(out1) at=$&tone
  meas tran vo2 find v(out2) at=$&tread
  meas tran vo find v(vout) at=$&tread
  if vo1 < 0 | vo2 < 0 | vo < 0
    let nfail = nfail + 1
  else
    if row < 6
      echo "diff_point 0 $&vo1 $&vo2 $&vo"
    else
      echo "diff_point 1 $&vo1 $&vo2 $&vo"
    end
  end
  let row = row + 1
end
if nfail > 0
  echo "diff_stage: $&nfail rows found nothing"
  echo "diff_point broken"
end
.endc
.end
