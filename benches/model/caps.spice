model_gain: sampling capacitances of the S/H and the differencing stage
* =============================================================================
* caps.spice: capacitance of the hold nodes, Cs and Cf
* =============================================================================
* The S/H holds (S1 and S2 open) with COL at 0.7 V, so each hold node sees
* its MIM, the switch junctions and its follower's bootstrapped gate. The
* differencing stage is powered down, which opens every switch and holds INN
* at VCM, and the bottom plates of Cs and Cf are driven. Each source sits on
* its node, so the reading is the node's whole capacitance, the kT/C one.
.option gmin=1e-16
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sc_diff.spice

.param vcm=0.6 vref_cds=0.45 vref_dif=0.8
.param hold_level=0.7 plate_level=1.2

* ---- supply and bias ----------------------------------------------------------------
vdd   vdd 0 {vdd}
ibias vdd ibias dc 2u
vpd   pd_sh 0 0
vpdd  pd_diff 0 {vdd}
xbias ibias pd_sh vbn vbnc vbp vbpc vdd 0 col_bias
vvcm      vcm_src      0 {vcm}
vvref_cds vref_cds_src 0 {vref_cds}
vvref_dif vref_dif_src 0 {vref_dif}
rvcm      vcm_src      vcm      1k
rvref_cds vref_cds_src vref_cds 1k
rvref_dif vref_dif_src vref_dif 1k

* ---- S/H holding, one AC source at a time ----------------------------------------------
vcol  col 0 0.7
vs1   s1  0 0
vs2   s2  0 0
xsh   col s1 s2 out1 out2 vbp pd_sh vdd 0 sh
vh1   xsh.h1 0 dc {hold_level} ac 1
vh2   xsh.h2 0 dc {hold_level} ac 0

* ---- differencing stage powered down ----------------------------------------------------
vaz   az   0 0
vamp  amp  0 0
vmode mode 0 0
xdiff out1 out2 az amp mode vcm vref_cds vref_dif vout pd_diff vbn vbnc vbp vbpc vdd 0 sc_diff
vcs   xdiff.csb 0 dc {plate_level} ac 0
vcf   xdiff.cfb 0 dc {plate_level} ac 0

.control
set num_threads=1
echo "gmin = 1e-16"
* Each analysis makes a new plot, so each figure is kept in a shell variable.
ac lin 1 1meg 1meg
let c_ = -imag(i(vh1))/(2*pi*1e6)
set c_hold1 = "$&c_"
alter vh1 ac = 0
alter vh2 ac = 1
ac lin 1 1meg 1meg
let c_ = -imag(i(vh2))/(2*pi*1e6)
set c_hold2 = "$&c_"
alter vh2 ac = 0
alter vcs ac = 1
ac lin 1 1meg 1meg
let c_ = -imag(i(vcs))/(2*pi*1e6)
set c_s = "$&c_"
alter vcs ac = 0
alter vcf ac = 1
ac lin 1 1meg 1meg
let c_ = -imag(i(vcf))/(2*pi*1e6)
echo "cap_point $c_hold1 $c_hold2 $c_s $&c_"
.endc
.end
