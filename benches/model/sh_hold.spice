model_gain: held outputs of the dual S/H against the column-line level
* =============================================================================
* sh_hold.spice: S/H samples of six COL levels per channel
* =============================================================================
* The drawn pixel drives COL, its FD held by a source, so the column line
* has its real source impedance, sink and off rows. S1 and S2 sample
* different levels in each row, and the differencing stage is the load, in
* difference mode so that VOUT stays inside its swing for either sign.
* Row 0 brings both holds up from 0 V; rows 1 to 6 are measured.
.option gmin=1e-16
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sc_diff.spice

* ---- row plan --------------------------------------------------------------------
.param tpower=0.5u t0=2u trow=2u
.param tstop={t0 + 7*trow}
.param tr=2n
* FD at reset plus the kick allowance
.param fd_rst={vdd + 0.025}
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

* ---- biases ----------------------------------------------------------------------
xbias ibias pd vbn vbnc vbp vbpc vdd 0 col_bias

* ---- column line: the selected pixel, the sink and the off rows ---------------------
* FD below its reset level by the S1 level up to 0.86 us into a row and by
* the S2 level from 0.88 us, in volts (rows 1 to 6):
*   S1  0.00 0.10 0.20 0.30 0.35 0.25
*   S2  0.20 0.00 0.35 0.10 0.25 0.30
vfd xpix.fd 0 pwl(
+ 0 0 {tpower} {fd_rst}
+ {t0+1*trow-0.18u} {fd_rst-0.00} {t0+1*trow+0.86u} {fd_rst-0.00} {t0+1*trow+0.88u} {fd_rst-0.20} {t0+1*trow+1.80u} {fd_rst-0.20}
+ {t0+2*trow-0.18u} {fd_rst-0.10} {t0+2*trow+0.86u} {fd_rst-0.10} {t0+2*trow+0.88u} {fd_rst-0.00} {t0+2*trow+1.80u} {fd_rst-0.00}
+ {t0+3*trow-0.18u} {fd_rst-0.20} {t0+3*trow+0.86u} {fd_rst-0.20} {t0+3*trow+0.88u} {fd_rst-0.35} {t0+3*trow+1.80u} {fd_rst-0.35}
+ {t0+4*trow-0.18u} {fd_rst-0.30} {t0+4*trow+0.86u} {fd_rst-0.30} {t0+4*trow+0.88u} {fd_rst-0.10} {t0+4*trow+1.80u} {fd_rst-0.10}
+ {t0+5*trow-0.18u} {fd_rst-0.35} {t0+5*trow+0.86u} {fd_rst-0.35} {t0+5*trow+0.88u} {fd_rst-0.25} {t0+5*trow+1.80u} {fd_rst-0.25}
+ {t0+6*trow-0.18u} {fd_rst-0.25} {t0+6*trow+0.86u} {fd_rst-0.25} {t0+6*trow+0.88u} {fd_rst-0.30} {t0+6*trow+1.80u} {fd_rst-0.30}
+ )
vsel  sel_src 0 pwl(0 0 {tpower} {vdd})
vrst  rst_src 0 pwl(0 0 {tpower} {vdd})
vtx   tx_src  0 0
rsel  sel_src sel   1k
rrst  rst_src rst_b 1k
rtx   tx_src  tx    1k
xpix  vdd 0 pdn tx rst_b sel col pixel
vpdn  pdn_src 0 pwl(0 0 {tpower} {vdd})
rpdn  pdn_src pdn 1k
xrows col vdd 0 rows_load
xsink col vbn vbnc 0 col_sink

* ---- controls: sequencer timing, 2 ns edges through 1 kOhm into kit buffers ---------
vs1   s1_d   0 pulse(0 {vdd} {t0+0.20u-tr/2} {tr} {tr} {0.40u-tr} {trow})
vs2   s2_d   0 pulse(0 {vdd} {t0+0.96u-tr/2} {tr} {tr} {0.32u-tr} {trow})
vaz   az_d   0 pulse(0 {vdd} {t0+0.30u-tr/2} {tr} {tr} {0.98u-tr} {trow})
vamp  amp_d  0 pulse(0 {vdd} {t0+1.30u-tr/2} {tr} {tr} {0.36u-tr} {trow})
vmode mode_d 0 pwl(0 0 {tpower} {vdd})
vpd   pd_d   0 0
rs1   s1_d   s1_i   1k
rs2   s2_d   s2_i   1k
raz   az_d   az_i   1k
ramp  amp_d  amp_i  1k
rmode mode_d mode_i 1k
rpd   pd_d   pd_i   1k
xbuf_s1   s1_i   0 0 vdd vdd s1   sky130_fd_sc_hd__buf_2
xbuf_s2   s2_i   0 0 vdd vdd s2   sky130_fd_sc_hd__buf_2
xbuf_az   az_i   0 0 vdd vdd az   sky130_fd_sc_hd__buf_2
xbuf_amp  amp_i  0 0 vdd vdd amp  sky130_fd_sc_hd__buf_2
xbuf_mode mode_i 0 0 vdd vdd mode sky130_fd_sc_hd__buf_2
xbuf_pd   pd_i   0 0 vdd vdd pd   sky130_fd_sc_hd__buf_2

* ---- device under test and its next stage ------------------------------------------
xsh   col s1 s2 out1 out2 vbp pd vdd 0 sh
xdiff out1 out2 az amp mode vcm vref_cds vref_dif vout pd vbn vbnc vbp vbpc vdd 0 sc_diff
* window comparator inputs and VOUT wire (estimate)
cwin  vout 0 50f

.save v(vdd) v(col) v(s1) v(s2) v(out1) v(out2) v(vout)
.tran 2n {tstop} 0 20n

.control
set num_threads=1
echo "gmin = 1e-16"
run

let vh = 0.5*v(vdd)[length(v(vdd))-1]
let t0 = 2e-6
let trow = 2e-6
let nfail = 0
let row = 1
while row <= 6
  let k = row + 1
  let tout1 = t0 + row*trow + 1.27e-6
  let tout2 = t0 + row*trow + 1.598e-6
  let vc1 = -1
  let vc2 = -1
  let vo1 = -1
  let vo2 = -1
  let vo = -1
  meas tran vc1 find v(col) when v(s1)=$&vh fall=$&k
  meas tran vc2 find v(col) when v(s2)=$&vh fall=$&k
  meas tran vo1 find v(out1) at=$&tout1
  meas tran vo2 find v(out2) at=$&tout2
  meas tran vo find v(vout) at=$&tout2
  if vc1 < 0 | vc2 < 0 | vo1 < 0 | vo2 < 0 | vo < 0
    let nfail = nfail + 1
  else
    echo "sh_point $&row $&vc1 $&vc2 $&vo1 $&vo2 $&vo"
  end
  let row = row + 1
end
if nfail > 0
  echo "sh_hold: $&nfail rows found nothing"
  echo "sh_point broken"
end
.endc
.end
