slice_row: row read of the slice, columns 13 to 15 whole
* =============================================================================
* slice_row.spice: wake, normal and difference reads of the sixteen columns
* =============================================================================
* Columns 13 to 15 are whole, at the far end of the row lines: 14 is the
* static victim between two moving neighbours. Columns 0 to 12 keep their
* pixel, sink, S/H and differencing stage, each with its own light, and lump
* their window on the threshold lines (readout_lump.spice). Scene, reads and
* checks are in slice_harness.spice.
.option gmin=1e-16
.option klu
.include ../spice/slice.spice
.include readout_lump.spice

* ---- shared parts -------------------------------------------------------------------
* The sequencer's SEL, TX and RST_B feed the row driver; row_* are its lines.
xedge vdd 0 ibias pd_slice sel tx rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo row_sel row_tx row_rst_b vbr slice_edge

* ---- columns 0 to 12, readout lumped -------------------------------------------------
xu0  vdd 0 vbr pdn0 pd_slice row_sel row_tx row_rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout0 col0 column_lumped
xu1  vdd 0 vbr pdn1 pd_slice row_sel row_tx row_rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout1 col1 column_lumped
xu2  vdd 0 vbr pdn2 pd_slice row_sel row_tx row_rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout2 col2 column_lumped
xu3  vdd 0 vbr pdn3 pd_slice row_sel row_tx row_rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout3 col3 column_lumped
xu4  vdd 0 vbr pdn4 pd_slice row_sel row_tx row_rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout4 col4 column_lumped
xu5  vdd 0 vbr pdn5 pd_slice row_sel row_tx row_rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout5 col5 column_lumped
xu6  vdd 0 vbr pdn6 pd_slice row_sel row_tx row_rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout6 col6 column_lumped
xu7  vdd 0 vbr pdn7 pd_slice row_sel row_tx row_rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout7 col7 column_lumped
xu8  vdd 0 vbr pdn8 pd_slice row_sel row_tx row_rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout8 col8 column_lumped
xu9  vdd 0 vbr pdn9 pd_slice row_sel row_tx row_rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout9 col9 column_lumped
xu10 vdd 0 vbr pdn10 pd_slice row_sel row_tx row_rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout10 col10 column_lumped
xu11 vdd 0 vbr pdn11 pd_slice row_sel row_tx row_rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout11 col11 column_lumped
xu12 vdd 0 vbr pdn12 pd_slice row_sel row_tx row_rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout12 col12 column_lumped
rflag0  flag0  0 1k
rflag1  flag1  0 1k
rflag2  flag2  0 1k
rflag3  flag3  0 1k
rflag4  flag4  0 1k
rflag5  flag5  0 1k
rflag6  flag6  0 1k
rflag7  flag7  0 1k
rflag8  flag8  0 1k
rflag9  flag9  0 1k
rflag10 flag10 0 1k
rflag11 flag11 0 1k
rflag12 flag12 0 1k

* ---- columns 13 to 15, whole ---------------------------------------------------------
xu13 vdd 0 vbr pdn13 pd_slice row_sel row_tx row_rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout13 flag13 col13 column_unit
xu14 vdd 0 vbr pdn14 pd_slice row_sel row_tx row_rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout14 flag14 col14 column_unit
xu15 vdd 0 vbr pdn15 pd_slice row_sel row_tx row_rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout15 flag15 col15 column_unit

.control
set fullcols = ( 13 14 15 )
.endc
.include slice_harness.spice

.save v(vdd) v(pd_slice) v(s1) v(s2) v(amp) v(vmark) v(fmark) v(wake)
+ v(vth_hi) v(vth_lo) v(vout13) v(vout14) v(vout15)
.save v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7)
+ v(col8) v(col9) v(col10) v(col11) v(col12) v(col13) v(col14) v(col15)
.save v(moved0) v(moved1) v(moved2) v(moved3) v(moved4) v(moved5) v(moved6) v(moved7)
+ v(moved8) v(moved9) v(moved10) v(moved11) v(moved12) v(moved13) v(moved14) v(moved15)
* The maximum step is set apart from the print step: ngspice would cap it at 2 ns.
.tran 2n {tstop} 0 5u
.end
