sh_lin: linear range of the dual S/H alone, OUT1 - OUT2 against the COL swing
* =============================================================================
* sh_lin.spice: twenty CDS samples through the S/H into its next stage
* =============================================================================
.option gmin=1e-16
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/col_bias.spice
.include ../build/xschem/col_sink.spice
.include ../build/xschem/rows_load.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/tgate.spice
.include ../spice/sc_diff.spice

* ---- row plan --------------------------------------------------------------------
* Row k samples the reset level on S1 and a level k steps lower on S2, with the
* sequencer's timing. The steps are sized per supply so that the last row
* brings COL down to about 0.25 V, the sink's compliance, past full scale.
.param tpower=0.5u t0=2u trow=2u nrow=20
.param tstop={t0 + nrow*trow}
.param tr=2n
* COL at reset as planned per supply (0.62 V at 1.62 V, about 1.0 V at 1.98 V),
* used only to size the steps: the swings are measured on COL
.param col_rst={0.62 + 1.06*(vdd - 1.62)}
* FD at reset: VDD plus the reset kick allowance
.param fd_rst={vdd + 0.025}
* FD step per row; the pixel follower passes about 0.85 of it to COL
.param dfd={(col_rst - 0.20)/0.85/(nrow - 1)}
.param vcm=0.6 vref_cds=0.45 vref_dif=0.8

* ---- power-up --------------------------------------------------------------------
* Supply, references, bias current and FD all rise from 0 V, so the operating
* point is the unpowered one.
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

* ---- column line -----------------------------------------------------------------
* The active pixel's follower and select device at the pixel's sizes, gate on
* the bench's FD level, with the column sink and the 127 off rows (their
* junctions and the 0.3 pF wire estimate).
vfd   fd_src 0 pwl(
+ 0 0 {tpower} {fd_rst}
+ {t0+0*trow+0.86u} {fd_rst} {t0+0*trow+0.88u} {fd_rst-0*dfd} {t0+0*trow+1.80u} {fd_rst-0*dfd} {t0+0*trow+1.82u} {fd_rst}
+ {t0+1*trow+0.86u} {fd_rst} {t0+1*trow+0.88u} {fd_rst-1*dfd} {t0+1*trow+1.80u} {fd_rst-1*dfd} {t0+1*trow+1.82u} {fd_rst}
+ {t0+2*trow+0.86u} {fd_rst} {t0+2*trow+0.88u} {fd_rst-2*dfd} {t0+2*trow+1.80u} {fd_rst-2*dfd} {t0+2*trow+1.82u} {fd_rst}
+ {t0+3*trow+0.86u} {fd_rst} {t0+3*trow+0.88u} {fd_rst-3*dfd} {t0+3*trow+1.80u} {fd_rst-3*dfd} {t0+3*trow+1.82u} {fd_rst}
+ {t0+4*trow+0.86u} {fd_rst} {t0+4*trow+0.88u} {fd_rst-4*dfd} {t0+4*trow+1.80u} {fd_rst-4*dfd} {t0+4*trow+1.82u} {fd_rst}
+ {t0+5*trow+0.86u} {fd_rst} {t0+5*trow+0.88u} {fd_rst-5*dfd} {t0+5*trow+1.80u} {fd_rst-5*dfd} {t0+5*trow+1.82u} {fd_rst}
+ {t0+6*trow+0.86u} {fd_rst} {t0+6*trow+0.88u} {fd_rst-6*dfd} {t0+6*trow+1.80u} {fd_rst-6*dfd} {t0+6*trow+1.82u} {fd_rst}
+ {t0+7*trow+0.86u} {fd_rst} {t0+7*trow+0.88u} {fd_rst-7*dfd} {t0+7*trow+1.80u} {fd_rst-7*dfd} {t0+7*trow+1.82u} {fd_rst}
+ {t0+8*trow+0.86u} {fd_rst} {t0+8*trow+0.88u} {fd_rst-8*dfd} {t0+8*trow+1.80u} {fd_rst-8*dfd} {t0+8*trow+1.82u} {fd_rst}
+ {t0+9*trow+0.86u} {fd_rst} {t0+9*trow+0.88u} {fd_rst-9*dfd} {t0+9*trow+1.80u} {fd_rst-9*dfd} {t0+9*trow+1.82u} {fd_rst}
+ {t0+10*trow+0.86u} {fd_rst} {t0+10*trow+0.88u} {fd_rst-10*dfd} {t0+10*trow+1.80u} {fd_rst-10*dfd} {t0+10*trow+1.82u} {fd_rst}
+ {t0+11*trow+0.86u} {fd_rst} {t0+11*trow+0.88u} {fd_rst-11*dfd} {t0+11*trow+1.80u} {fd_rst-11*dfd} {t0+11*trow+1.82u} {fd_rst}
+ {t0+12*trow+0.86u} {fd_rst} {t0+12*trow+0.88u} {fd_rst-12*dfd} {t0+12*trow+1.80u} {fd_rst-12*dfd} {t0+12*trow+1.82u} {fd_rst}
+ {t0+13*trow+0.86u} {fd_rst} {t0+13*trow+0.88u} {fd_rst-13*dfd} {t0+13*trow+1.80u} {fd_rst-13*dfd} {t0+13*trow+1.82u} {fd_rst}
+ {t0+14*trow+0.86u} {fd_rst} {t0+14*trow+0.88u} {fd_rst-14*dfd} {t0+14*trow+1.80u} {fd_rst-14*dfd} {t0+14*trow+1.82u} {fd_rst}
+ {t0+15*trow+0.86u} {fd_rst} {t0+15*trow+0.88u} {fd_rst-15*dfd} {t0+15*trow+1.80u} {fd_rst-15*dfd} {t0+15*trow+1.82u} {fd_rst}
+ {t0+16*trow+0.86u} {fd_rst} {t0+16*trow+0.88u} {fd_rst-16*dfd} {t0+16*trow+1.80u} {fd_rst-16*dfd} {t0+16*trow+1.82u} {fd_rst}
+ {t0+17*trow+0.86u} {fd_rst} {t0+17*trow+0.88u} {fd_rst-17*dfd} {t0+17*trow+1.80u} {fd_rst-17*dfd} {t0+17*trow+1.82u} {fd_rst}
+ {t0+18*trow+0.86u} {fd_rst} {t0+18*trow+0.88u} {fd_rst-18*dfd} {t0+18*trow+1.80u} {fd_rst-18*dfd} {t0+18*trow+1.82u} {fd_rst}
+ {t0+19*trow+0.86u} {fd_rst} {t0+19*trow+0.88u} {fd_rst-19*dfd} {t0+19*trow+1.80u} {fd_rst-19*dfd} {t0+19*trow+1.82u} {fd_rst}
+ )
rfd   fd_src fd 1k
vsel  sel_src 0 pwl(0 0 {tpower} {vdd})
rsel  sel_src sel 1k
xmsf  vdd fd sfs 0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsel sfs sel col 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrows col vdd 0 rows_load
xsink col vbn vbnc 0 col_sink

* ---- controls: sequencer timing, 2 ns edges through 1 kOhm into kit buffers ---------
vs1   s1_d   0 pulse(0 {vdd} {t0+0.20u-tr/2} {tr} {tr} {0.40u-tr} {trow})
vs2   s2_d   0 pulse(0 {vdd} {t0+0.96u-tr/2} {tr} {tr} {0.32u-tr} {trow})
vaz   az_d   0 pulse(0 {vdd} {t0+0.30u-tr/2} {tr} {tr} {0.98u-tr} {trow})
vamp  amp_d  0 pulse(0 {vdd} {t0+1.30u-tr/2} {tr} {tr} {0.36u-tr} {trow})
vmode mode_d 0 0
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

.save v(vdd) v(col) v(s1) v(s2) v(out1) v(out2)
.tran 2n {tstop} 0 20n

.control
set num_threads=1
echo "gmin = 1e-16"
run

let vh = 0.5*v(vdd)[length(v(vdd))-1]
let nrow = 20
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
  meas tran vrst find v(col) when v(s1)=$&vh fall=$&k
  meas tran vsig find v(col) when v(s2)=$&vh fall=$&k
  meas tran vo1 find v(out1) at=$&tread
  meas tran vo2 find v(out2) at=$&tread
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
