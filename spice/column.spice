* =============================================================================
* column.spice: one pixel column, pixel to motion flag
* =============================================================================
* column_unit is everything under one pixel column; the slice places sixteen
* of them on one row driver and one bias_ref. column is one unit with its own
* row driver, bias_ref and the row-line load of the slice's other fifteen
* pixels.
* Controls arrive at logic level; kit buffers give each its real edge.
* The photodiode junction is the pixel's; the bench's light current is on PDN.

.include sc_diff.spice
.include window.spice

* ---- bias tap of a column ----------------------------------------------------
.subckt col_tap IBIAS VBR VDD
* 3/3: long enough for matching and output resistance, still saturated at
* ss_cold, where col_bias's IBIAS sits 0.42 V below VDD. A larger gate would
* kick VBR harder at each wake, when sixteen drains leave VDD together.
xtap IBIAS VBR VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends col_tap

* ---- front end: controls, bias, pixel, column line, S/H ----------------------
.subckt column_front VDD VSS VBR PDN PD SEL TX RST_B S1 S2 AZ AMP CMP MODE COL
+ OUT1 OUT2 VBN VBNC VBP VBPC PD_B AZ_B AMP_B CMP_B MODE_B

* control buffers
xbuf_pd   PD   VSS VSS VDD VDD PD_B   sky130_fd_sc_hd__buf_2
xbuf_s1   S1   VSS VSS VDD VDD s1_b   sky130_fd_sc_hd__buf_2
xbuf_s2   S2   VSS VSS VDD VDD s2_b   sky130_fd_sc_hd__buf_2
xbuf_az   AZ   VSS VSS VDD VDD AZ_B   sky130_fd_sc_hd__buf_2
xbuf_amp  AMP  VSS VSS VDD VDD AMP_B  sky130_fd_sc_hd__buf_2
xbuf_cmp  CMP  VSS VSS VDD VDD CMP_B  sky130_fd_sc_hd__buf_2
xbuf_mode MODE VSS VSS VDD VDD MODE_B sky130_fd_sc_hd__buf_2

* bias
xtap  ibias VBR VDD col_tap
xbias ibias PD_B VBN VBNC VBP VBPC VDD VSS col_bias

* pixel of the active row
xpix  VDD VSS PDN TX RST_B SEL COL pixel

* column line
xrows COL VDD VSS rows_load
xsink COL VBN VBNC VSS col_sink

* dual sample-and-hold
xsh   COL s1_b s2_b OUT1 OUT2 VBP PD_B VDD VSS sh
.ends column_front

* ---- one column under the array ------------------------------------------------
.subckt column_unit VDD VSS VBR PDN PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT FLAG COL

xfront VDD VSS VBR PDN PD SEL TX RST_B S1 S2 AZ AMP CMP MODE COL
+ OUT1 OUT2 VBN VBNC VBP VBPC pd_b az_b amp_b cmp_b mode_b column_front

* differencing stage
xdiff OUT1 OUT2 az_b amp_b mode_b VCM VREF_CDS VREF_DIF VOUT pd_b VBN VBNC VBP VBPC VDD VSS sc_diff

* window comparator
xwin  VOUT VTH_HI VTH_LO cmp_b FLAG pd_b VDD VSS window
.ends column_unit

* ---- the single column: one unit with its own row driver -------------------------
.subckt column VDD VSS IBIAS PDN PD SEL_I TX_I RST_I S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT FLAG COL

* row controls
xbuf_sel  SEL_I VSS VSS VDD VDD sel_buf sky130_fd_sc_hd__buf_2
xbuf_tx   TX_I  VSS VSS VDD VDD tx_buf  sky130_fd_sc_hd__buf_2
xbuf_rst  RST_I VSS VSS VDD VDD rst_buf sky130_fd_sc_hd__buf_2
xdrv  sel_buf tx_buf rst_buf SEL TX RST_B VDD VSS row_drv
* the slice's other fifteen pixels and fifteen pitches of row-line metal, so that
* the column's RST_B ramps as the slice's does (R5-1)
xrowl SEL TX RST_B VDD VSS row_load

* bias reference
xbuf_pdr  PD    VSS VSS VDD VDD pdr_buf sky130_fd_sc_hd__buf_2
xref  IBIAS pdr_buf VBR VDD VSS bias_ref

xunit VDD VSS VBR PDN PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT FLAG COL column_unit
.ends column
