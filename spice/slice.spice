* =============================================================================
* slice.spice: sixteen columns on one row driver, bias and reference set
* =============================================================================
* The shared parts sit at the array's left edge; every line that they drive
* runs over the sixteen columns. Each column_unit carries its own bias branch,
* fed from the one reference line VBR.

.include column.spice

* ---- shared parts at the left edge --------------------------------------------
.subckt slice_edge VDD VSS IBIAS PD SEL_I TX_I RST_I S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO SEL TX RST_B VBR

* row driver of the active row
xbuf_sel  SEL_I VSS VSS VDD VDD sel_buf sky130_fd_sc_hd__buf_2
xbuf_tx   TX_I  VSS VSS VDD VDD tx_buf  sky130_fd_sc_hd__buf_2
xbuf_rst  RST_I VSS VSS VDD VDD rst_buf sky130_fd_sc_hd__buf_2
xdrv  sel_buf tx_buf rst_buf SEL TX RST_B VDD VSS row_drv

* bias reference
xbuf_pd   PD    VSS VSS VDD VDD pd_buf  sky130_fd_sc_hd__buf_2
xref  IBIAS pd_buf VBR VDD VSS bias_ref

* reference decoupling, once a slice: 20 x 20 um, about 0.8 pF each
* Each window also holds its thresholds on 1 pF, so sixteen latches firing
* together share sixteen such caps and this one.
xdec_vcm  VCM      VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xdec_cds  VREF_CDS VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xdec_dif  VREF_DIF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xdec_hi   VTH_HI   VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xdec_lo   VTH_LO   VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* horizontal lines over 16 pitches (205 um), wire estimate, 2 fF a pitch
* The row lines have none here: each extracted pixel carries its own pitch.
cw_pd   PD       VSS 32f
cw_s1   S1       VSS 32f
cw_s2   S2       VSS 32f
cw_az   AZ       VSS 32f
cw_amp  AMP      VSS 32f
cw_cmp  CMP      VSS 32f
cw_mode MODE     VSS 32f
cw_vbr  VBR      VSS 32f
cw_vcm  VCM      VSS 32f
cw_cds  VREF_CDS VSS 32f
cw_dif  VREF_DIF VSS 32f
cw_hi   VTH_HI   VSS 32f
cw_lo   VTH_LO   VSS 32f
.ends slice_edge

* ---- the slice --------------------------------------------------------------------
.subckt slice VDD VSS IBIAS PD SEL_I TX_I RST_I S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO
+ PDN0 PDN1 PDN2 PDN3 PDN4 PDN5 PDN6 PDN7 PDN8 PDN9 PDN10 PDN11 PDN12 PDN13 PDN14 PDN15
+ VOUT0 VOUT1 VOUT2 VOUT3 VOUT4 VOUT5 VOUT6 VOUT7 VOUT8 VOUT9 VOUT10 VOUT11 VOUT12 VOUT13 VOUT14 VOUT15
+ FLAG0 FLAG1 FLAG2 FLAG3 FLAG4 FLAG5 FLAG6 FLAG7 FLAG8 FLAG9 FLAG10 FLAG11 FLAG12 FLAG13 FLAG14 FLAG15
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15

xedge VDD VSS IBIAS PD SEL_I TX_I RST_I S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO SEL TX RST_B VBR slice_edge

* columns 0 (next to the edge) to 15
xu0  VDD VSS VBR PDN0 PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT0 FLAG0 COL0 column_unit
xu1  VDD VSS VBR PDN1 PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT1 FLAG1 COL1 column_unit
xu2  VDD VSS VBR PDN2 PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT2 FLAG2 COL2 column_unit
xu3  VDD VSS VBR PDN3 PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT3 FLAG3 COL3 column_unit
xu4  VDD VSS VBR PDN4 PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT4 FLAG4 COL4 column_unit
xu5  VDD VSS VBR PDN5 PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT5 FLAG5 COL5 column_unit
xu6  VDD VSS VBR PDN6 PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT6 FLAG6 COL6 column_unit
xu7  VDD VSS VBR PDN7 PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT7 FLAG7 COL7 column_unit
xu8  VDD VSS VBR PDN8 PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT8 FLAG8 COL8 column_unit
xu9  VDD VSS VBR PDN9 PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT9 FLAG9 COL9 column_unit
xu10 VDD VSS VBR PDN10 PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT10 FLAG10 COL10 column_unit
xu11 VDD VSS VBR PDN11 PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT11 FLAG11 COL11 column_unit
xu12 VDD VSS VBR PDN12 PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT12 FLAG12 COL12 column_unit
xu13 VDD VSS VBR PDN13 PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT13 FLAG13 COL13 column_unit
xu14 VDD VSS VBR PDN14 PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT14 FLAG14 COL14 column_unit
xu15 VDD VSS VBR PDN15 PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT15 FLAG15 COL15 column_unit
.ends slice
