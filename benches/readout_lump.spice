* =============================================================================
* readout_lump.spice: a column whose window is lumped, for slice benches
* =============================================================================
* The front end and the differencing stage are the column's own. The window
* is replaced by what it puts on the shared threshold lines: its two 1 pF
* decoupling MIMs and, for each latch, the threshold's sampling switch and
* 8 x 8 um sampling MIM, opened by CMP as in the strongarm cell. The latches
* themselves, their regeneration and the OR are left out, so the column has
* no FLAG. The differencing stage stays whole, so VCM, VREF_CDS and VREF_DIF
* see its switched Cf and the OTA's input as in a full column.

.subckt window_lump VTH_HI VTH_LO CMP VDD VSS

* threshold decoupling, as in the window
xcap_hi VTH_HI VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xcap_lo VTH_LO VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* sampling clock: closed while CMP is low
xisw1 CMP  VSS VSS VDD VDD sw_n sky130_fd_sc_hd__inv_1
xisw2 sw_n VSS VSS VDD VDD sw_p sky130_fd_sc_hd__inv_1

* threshold samplers of the two latches, sized as in the strongarm cell
xshi_n VTH_HI sw_n hi_s VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshi_p VTH_HI sw_p hi_s VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchi   hi_s   VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
xslo_n VTH_LO sw_n lo_s VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslo_p VTH_LO sw_p lo_s VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclo   lo_s   VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
.ends window_lump

* ---- a column with the lumped window -------------------------------------------------
* Ports as column_unit's, less FLAG.
.subckt column_lumped VDD VSS VBR PDN PD SEL TX RST_B S1 S2 AZ AMP CMP MODE
+ VCM VREF_CDS VREF_DIF VTH_HI VTH_LO VOUT COL

xfront VDD VSS VBR PDN PD SEL TX RST_B S1 S2 AZ AMP CMP MODE COL
+ OUT1 OUT2 VBN VBNC VBP VBPC pd_b az_b amp_b cmp_b mode_b column_front
xdiff OUT1 OUT2 az_b amp_b mode_b VCM VREF_CDS VREF_DIF VOUT pd_b VBN VBNC VBP VBPC VDD VSS sc_diff
xwin  VTH_HI VTH_LO cmp_b VDD VSS window_lump
.ends column_lumped
