* =============================================================================
* tile_harness.spice: supplies, bias, controls and next stages of the tile
* =============================================================================
* Included by the tile's benches, which drive the sixteen column lines
* col_0 .. col_15. Each column has its own bias branch and its own next stage,
* as in the single S/H's bench: one col_bias cannot carry sixteen columns'
* bias gates (the design review, R4-10), and the bias of the slice is not
* drawn yet. The VBP outputs of the sixteen branches meet on the tile's VBP
* line. The tile's pixels are held off, with FD in reset.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/col_bias.spice
.include ../build/xschem/col_sink.spice
.include ../build/xschem/rows_load.spice
.include ../build/xschem/ota.spice
.include ../build/xschem/tgate.spice
.include ../spice/sc_diff.spice

* ---- levels and row timing -------------------------------------------------------
.param tpower=0.5u t0=2u trow=2u tr=2n
.param vcm=0.6 vref_cds=0.45 vref_dif=0.8

* ---- power-up ----------------------------------------------------------------------
vdd       vdd          0 pwl(0 0 {tpower} {vdd})
vvcm      vcm_src      0 pwl(0 0 {tpower} {vcm})
vvref_cds vref_cds_src 0 pwl(0 0 {tpower} {vref_cds})
vvref_dif vref_dif_src 0 pwl(0 0 {tpower} {vref_dif})
rvcm      vcm_src      vcm      1k
rvref_cds vref_cds_src vref_cds 1k
rvref_dif vref_dif_src vref_dif 1k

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

* ---- tile's pixel row: reset on, transfer and select off ---------------------------
vtx   tx    0 0
vrstb rst_b 0 0
vsel  sel   0 0
vpdn  pdn   0 pwl(0 0 {tpower} {vdd})

* ---- device under test ----------------------------------------------------------------
xtile s1 s2 vbp pd tx rst_b sel vdd 0
+ col_0 col_1 col_2 col_3 col_4 col_5 col_6 col_7 col_8 col_9 col_10 col_11 col_12 col_13 col_14 col_15
+ pdn pdn pdn pdn pdn pdn pdn pdn pdn pdn pdn pdn pdn pdn pdn pdn
+ out1_0 out1_1 out1_2 out1_3 out1_4 out1_5 out1_6 out1_7 out1_8 out1_9 out1_10 out1_11 out1_12 out1_13 out1_14 out1_15
+ out2_0 out2_1 out2_2 out2_3 out2_4 out2_5 out2_6 out2_7 out2_8 out2_9 out2_10 out2_11 out2_12 out2_13 out2_14 out2_15
+ tile

* ---- bias branches ----------------------------------------------------------------
ibias_0  vdd ibias_0  pwl(0 0 {tpower} 2u)
ibias_1  vdd ibias_1  pwl(0 0 {tpower} 2u)
ibias_2  vdd ibias_2  pwl(0 0 {tpower} 2u)
ibias_3  vdd ibias_3  pwl(0 0 {tpower} 2u)
ibias_4  vdd ibias_4  pwl(0 0 {tpower} 2u)
ibias_5  vdd ibias_5  pwl(0 0 {tpower} 2u)
ibias_6  vdd ibias_6  pwl(0 0 {tpower} 2u)
ibias_7  vdd ibias_7  pwl(0 0 {tpower} 2u)
ibias_8  vdd ibias_8  pwl(0 0 {tpower} 2u)
ibias_9  vdd ibias_9  pwl(0 0 {tpower} 2u)
ibias_10 vdd ibias_10 pwl(0 0 {tpower} 2u)
ibias_11 vdd ibias_11 pwl(0 0 {tpower} 2u)
ibias_12 vdd ibias_12 pwl(0 0 {tpower} 2u)
ibias_13 vdd ibias_13 pwl(0 0 {tpower} 2u)
ibias_14 vdd ibias_14 pwl(0 0 {tpower} 2u)
ibias_15 vdd ibias_15 pwl(0 0 {tpower} 2u)
xbias_0  ibias_0  pd vbn_0  vbnc_0  vbp vbpc_0  vdd 0 col_bias
xbias_1  ibias_1  pd vbn_1  vbnc_1  vbp vbpc_1  vdd 0 col_bias
xbias_2  ibias_2  pd vbn_2  vbnc_2  vbp vbpc_2  vdd 0 col_bias
xbias_3  ibias_3  pd vbn_3  vbnc_3  vbp vbpc_3  vdd 0 col_bias
xbias_4  ibias_4  pd vbn_4  vbnc_4  vbp vbpc_4  vdd 0 col_bias
xbias_5  ibias_5  pd vbn_5  vbnc_5  vbp vbpc_5  vdd 0 col_bias
xbias_6  ibias_6  pd vbn_6  vbnc_6  vbp vbpc_6  vdd 0 col_bias
xbias_7  ibias_7  pd vbn_7  vbnc_7  vbp vbpc_7  vdd 0 col_bias
xbias_8  ibias_8  pd vbn_8  vbnc_8  vbp vbpc_8  vdd 0 col_bias
xbias_9  ibias_9  pd vbn_9  vbnc_9  vbp vbpc_9  vdd 0 col_bias
xbias_10 ibias_10 pd vbn_10 vbnc_10 vbp vbpc_10 vdd 0 col_bias
xbias_11 ibias_11 pd vbn_11 vbnc_11 vbp vbpc_11 vdd 0 col_bias
xbias_12 ibias_12 pd vbn_12 vbnc_12 vbp vbpc_12 vdd 0 col_bias
xbias_13 ibias_13 pd vbn_13 vbnc_13 vbp vbpc_13 vdd 0 col_bias
xbias_14 ibias_14 pd vbn_14 vbnc_14 vbp vbpc_14 vdd 0 col_bias
xbias_15 ibias_15 pd vbn_15 vbnc_15 vbp vbpc_15 vdd 0 col_bias

* ---- next stages, each with the window's inputs and the VOUT wire (estimate) -----------
xdiff_0  out1_0  out2_0  az amp mode vcm vref_cds vref_dif vout_0  pd vbn_0  vbnc_0  vbp vbpc_0  vdd 0 sc_diff
xdiff_1  out1_1  out2_1  az amp mode vcm vref_cds vref_dif vout_1  pd vbn_1  vbnc_1  vbp vbpc_1  vdd 0 sc_diff
xdiff_2  out1_2  out2_2  az amp mode vcm vref_cds vref_dif vout_2  pd vbn_2  vbnc_2  vbp vbpc_2  vdd 0 sc_diff
xdiff_3  out1_3  out2_3  az amp mode vcm vref_cds vref_dif vout_3  pd vbn_3  vbnc_3  vbp vbpc_3  vdd 0 sc_diff
xdiff_4  out1_4  out2_4  az amp mode vcm vref_cds vref_dif vout_4  pd vbn_4  vbnc_4  vbp vbpc_4  vdd 0 sc_diff
xdiff_5  out1_5  out2_5  az amp mode vcm vref_cds vref_dif vout_5  pd vbn_5  vbnc_5  vbp vbpc_5  vdd 0 sc_diff
xdiff_6  out1_6  out2_6  az amp mode vcm vref_cds vref_dif vout_6  pd vbn_6  vbnc_6  vbp vbpc_6  vdd 0 sc_diff
xdiff_7  out1_7  out2_7  az amp mode vcm vref_cds vref_dif vout_7  pd vbn_7  vbnc_7  vbp vbpc_7  vdd 0 sc_diff
xdiff_8  out1_8  out2_8  az amp mode vcm vref_cds vref_dif vout_8  pd vbn_8  vbnc_8  vbp vbpc_8  vdd 0 sc_diff
xdiff_9  out1_9  out2_9  az amp mode vcm vref_cds vref_dif vout_9  pd vbn_9  vbnc_9  vbp vbpc_9  vdd 0 sc_diff
xdiff_10 out1_10 out2_10 az amp mode vcm vref_cds vref_dif vout_10 pd vbn_10 vbnc_10 vbp vbpc_10 vdd 0 sc_diff
xdiff_11 out1_11 out2_11 az amp mode vcm vref_cds vref_dif vout_11 pd vbn_11 vbnc_11 vbp vbpc_11 vdd 0 sc_diff
xdiff_12 out1_12 out2_12 az amp mode vcm vref_cds vref_dif vout_12 pd vbn_12 vbnc_12 vbp vbpc_12 vdd 0 sc_diff
xdiff_13 out1_13 out2_13 az amp mode vcm vref_cds vref_dif vout_13 pd vbn_13 vbnc_13 vbp vbpc_13 vdd 0 sc_diff
xdiff_14 out1_14 out2_14 az amp mode vcm vref_cds vref_dif vout_14 pd vbn_14 vbnc_14 vbp vbpc_14 vdd 0 sc_diff
xdiff_15 out1_15 out2_15 az amp mode vcm vref_cds vref_dif vout_15 pd vbn_15 vbnc_15 vbp vbpc_15 vdd 0 sc_diff
cwin_0   vout_0  0 50f
cwin_1   vout_1  0 50f
cwin_2   vout_2  0 50f
cwin_3   vout_3  0 50f
cwin_4   vout_4  0 50f
cwin_5   vout_5  0 50f
cwin_6   vout_6  0 50f
cwin_7   vout_7  0 50f
cwin_8   vout_8  0 50f
cwin_9   vout_9  0 50f
cwin_10  vout_10 0 50f
cwin_11  vout_11 0 50f
cwin_12  vout_12 0 50f
cwin_13  vout_13 0 50f
cwin_14  vout_14 0 50f
cwin_15  vout_15 0 50f
