* ==============================================================================
* sc_diff.spice: switched-capacitor differencing stage, gain 2
* ==============================================================================
* Needs the cells ota and tgate and the kit's sky130_fd_sc_hd standard cells.

.subckt sc_diff OUT1 OUT2 AZ AMP MODE VCM VREF_CDS VREF_DIF VOUT PD VBN VBNC VBP VBPC VDD VSS

* ---- control complements -----------------------------------------------------
* feedback switch: AZ through two inverters, opens first
xiaz1   AZ     VSS VSS VDD VDD  az_n   sky130_fd_sc_hd__inv_1
xiaz2   az_n   VSS VSS VDD VDD  az_f   sky130_fd_sc_hd__inv_1

* Sampling switches open after the feedback switch, so the charge on INN is
* frozen before OUT1 and the reference let go of Cs and Cf. dlygate4sd3_1 is
* avoided: its L=0.5 hvt PMOS bin conducts when off at ss and 70 C.
xdaz1   AZ     VSS VSS VDD VDD  az_d   sky130_fd_sc_hd__clkdlybuf4s15_1
xdaz2   az_d   VSS VSS VDD VDD  az_s   sky130_fd_sc_hd__clkdlybuf4s15_1
xiazs   az_s   VSS VSS VDD VDD  az_sn  sky130_fd_sc_hd__inv_1

* amplify
xiamp1  AMP    VSS VSS VDD VDD  amp_n  sky130_fd_sc_hd__inv_1
xiamp2  amp_n  VSS VSS VDD VDD  amp_e  sky130_fd_sc_hd__inv_1

* mode
xmod1   MODE   VSS VSS VDD VDD  mode_n sky130_fd_sc_hd__inv_1
xmod2   mode_n VSS VSS VDD VDD  mode_e sky130_fd_sc_hd__inv_1

* ---- reference select ----------------------------------------------------------
xtcds   VREF_CDS vref   mode_n mode_e VDD VSS tgate
xtdif   VREF_DIF vref   mode_e mode_n VDD VSS tgate

* ---- switches -------------------------------------------------------------------
* autozero: Cs on OUT1, Cf on the reference, OTA in unity feedback
xsin1a  OUT1   csb      az_s   az_sn  VDD VSS tgate
xsin1b  OUT1   csb      az_s   az_sn  VDD VSS tgate
xsref   vref   cfb      az_s   az_sn  VDD VSS tgate
xsfbz   VOUT   inn      az_f   az_n   VDD VSS tgate

* amplify: Cs on OUT2, Cf from INN to VOUT
* Two switches in parallel on each plate of Cs and on Cf's feedback side:
* with one, the switch in series with Cs adds a slow settling tail in AMP.
xsin2a  OUT2   csb      amp_e  amp_n  VDD VSS tgate
xsin2b  OUT2   csb      amp_e  amp_n  VDD VSS tgate
xsfbaa  VOUT   cfb      amp_e  amp_n  VDD VSS tgate
xsfbab  VOUT   cfb      amp_e  amp_n  VDD VSS tgate

* ---- summing-node hold ------------------------------------------------------------
* With every switch open INN floats with the plates of Cs and Cf. At wake VBN
* settles before VBP, the sinks pull the OTA's tail down through the input
* pair and the tail drags INN below ground. A NOR latch, set by PD and cleared
* when AZ closes the loop, holds INN at VCM over power-down and wake. AMP
* clears it too, so that a static amplify configuration has one state.
xhold1  AZ     AMP      hold_n VSS VSS VDD VDD hold sky130_fd_sc_hd__nor3_1
xhold2  PD     hold     VSS VSS VDD VDD hold_n sky130_fd_sc_hd__nor2_1
xshold  inn    VCM      hold   hold_n VDD VSS tgate

* ---- capacitors: 3 equal units, Cs = 2 units, Cf = 1 ------------------------------
* 10 x 25 um units (about 0.51 pF), 10 um wide to fit the column's pitch in one
* line. The OTA's noise frozen on INN at the end of autozero scales as
* 1/sqrt(C) and sets the read noise; gain set by unit ratio.
* c0 (top plate) on the summing node INN, bottom plates on driven nodes.
xcs1    inn    csb      sky130_fd_pr__cap_mim_m3_1 W=10 L=25 MF=1
xcs2    inn    csb      sky130_fd_pr__cap_mim_m3_1 W=10 L=25 MF=1
xcf1    inn    cfb      sky130_fd_pr__cap_mim_m3_1 W=10 L=25 MF=1

* ---- output load -----------------------------------------------------------------
* 7 x 7 um (about 0.1 pF): with the window's two sampling caps (about 0.3 pF)
* it band-limits the OTA's output noise in amplify
xcl     VOUT   VSS      sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

* ---- amplifier ---------------------------------------------------------------------
xota    VCM    inn      VOUT   VBN VBNC VBP VBPC PD VDD VSS ota

.ends sc_diff
