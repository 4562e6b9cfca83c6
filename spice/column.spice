* =============================================================================
* column.spice: one pixel column, pixel to motion flag
* =============================================================================
* column_unit is everything under one pixel column; the slice places sixteen
* of them on one row driver. column is one unit with its own row driver and
* the row-line load of the slice's other fifteen pixels.
* Controls arrive at logic level; kit buffers give each its real edge.
* The photodiode junction is the pixel's; the bench's light current is on PDN.

.include sc_diff.spice
.include window.spice

.subckt column_unit VDD VSS IBIAS PDN PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT FLAG COL

* control buffers
xbuf_pd   PD   VSS VSS VDD VDD pd_buf   sky130_fd_sc_hd__buf_2
xbuf_s1   S1   VSS VSS VDD VDD s1_buf   sky130_fd_sc_hd__buf_2
xbuf_s2   S2   VSS VSS VDD VDD s2_buf   sky130_fd_sc_hd__buf_2
xbuf_az   AZ   VSS VSS VDD VDD az_buf   sky130_fd_sc_hd__buf_2
xbuf_amp  AMP  VSS VSS VDD VDD amp_buf  sky130_fd_sc_hd__buf_2
xbuf_cmp  CMP  VSS VSS VDD VDD cmp_buf  sky130_fd_sc_hd__buf_2
xbuf_mode MODE VSS VSS VDD VDD mode_buf sky130_fd_sc_hd__buf_2

* bias
xbias IBIAS pd_buf VBN VBNC VBP VBPC VDD VSS col_bias

* pixel of the active row
xpix  VDD VSS PDN TX RST_B SEL COL pixel

* column line
xrows COL VDD VSS rows_load
xsink COL VBN VBNC VSS col_sink

* dual sample-and-hold
xsh   COL s1_buf s2_buf OUT1 OUT2 VBP pd_buf VDD VSS sh

* differencing stage
xdiff OUT1 OUT2 az_buf amp_buf mode_buf VCM VREF_CDS VREF_DIF VOUT pd_buf VBN VBNC VBP VBPC VDD VSS sc_diff

* window comparator
xwin  VOUT VTH_HI VTH_LO cmp_buf FLAG pd_buf VDD VSS window
.ends column_unit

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

xunit VDD VSS IBIAS PDN PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT FLAG COL column_unit
.ends column
