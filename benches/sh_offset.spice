sh_offset: offset of the dual S/H pair, both holds on one COL level
* =============================================================================
* sh_offset.spice: two rows with FD held, S1 and S2 on the same COL level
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
.param tpower=0.5u t0=2u trow=2u
* The first row only brings both holds up from 0 V; the second is measured.
.param tstop={t0 + 2*trow}
.param tr=2n
* FD at reset plus the kick allowance, then held about 0.18 V lower: COL sits
* near the middle of its range (about 150 mV under the reset level)
.param fd_mid={vdd + 0.025 - 0.18}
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

* ---- column line -----------------------------------------------------------------
* the active pixel's follower and select device, the sink and the off rows
vfd   fd_src  0 pwl(0 0 {tpower} {fd_mid})
rfd   fd_src  fd 1k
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
let tread = 2e-6 + 2e-6 + 1.64e-6
let vrst = -1
let vsig = -1
let vo1 = -1
let vo2 = -1
meas tran vrst find v(col) when v(s1)=$&vh fall=2
meas tran vsig find v(col) when v(s2)=$&vh fall=2
meas tran vo1 find v(out1) at=$&tread
meas tran vo2 find v(out2) at=$&tread
if vrst < 0 | vsig < 0 | vo1 < 0 | vo2 < 0
  echo "sh_offset: a measure found nothing, no figures"
else
  let col_mv = 1000*vrst
  let col_step_mv = 1000*(vrst - vsig)
  let offset_mv = 1000*(vo1 - vo2)
  print col_mv col_step_mv offset_mv
end
.endc
.end
