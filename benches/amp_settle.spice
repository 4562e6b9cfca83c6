amp_settle: VOUT at CMP against the end of a long AMP, and VOUT's low end
* =============================================================================
* amp_settle.spice: amplify settling at CMP and the output's low end
* =============================================================================
* A normal read with the sequencer's edges from static sources: FD is driven
* through 10 kOhm, S1 samples its reset level, FD then falls by dfd, S2
* samples the signal, and AMP stays closed for 3 us. VOUT at CMP is compared
* with VOUT at the end of AMP. Three more runs step FD by +60, 0 and -100 mV:
* the last drives VOUT about 0.15 V under VREF_CDS, and its distance from the
* line through the other two shows whether the OTA is still linear there.
.option gmin=1e-16
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/column.spice
.include photodiode.spice

* ---- bench levels, as in column_harness.spice --------------------------------------
.param vcm=0.6 vref_cds=0.45 vref_dif=0.8
.param gchain=1.967
.param vth_hi={vref_dif + 35m*gchain} vth_lo={vref_dif - 35m*gchain}

* ---- read timing, as in rtl/seq.sv ----------------------------------------------------
.param ts1_on=0.20u ts1_off=0.60u taz_on=0.30u tstep=0.70u
.param ts2_on=0.96u ts2_off=1.28u tamp_on=1.30u tcmp=1.60u tamp_off=1.66u
.param tlong=3u
* FD step: 0.45 V is about 0.38 V on COL, past the range at every corner
.param dfd=0.45 fd0={vdd - max(0, -dfd)}

* ---- supply and bias ----------------------------------------------------------------------
vdd vdd 0 {vdd}
ibias vdd ibias dc 2u

* ---- references through 1 kOhm ----------------------------------------------------------
vvcm      vcm_src      0 {vcm}
vvref_cds vref_cds_src 0 {vref_cds}
vvref_dif vref_dif_src 0 {vref_dif}
vvth_hi   vth_hi_src   0 {vth_hi}
vvth_lo   vth_lo_src   0 {vth_lo}
rvcm      vcm_src      vcm      1k
rvref_cds vref_cds_src vref_cds 1k
rvref_dif vref_dif_src vref_dif 1k
rvth_hi   vth_hi_src   vth_hi   1k
rvth_lo   vth_lo_src   vth_lo   1k

* ---- controls through 1 kOhm, 1 ns edges ---------------------------------------------------
vpd   pd_src   0 0
vsel  sel_src  0 {vdd}
vtx   tx_src   0 0
vrst  rst_src  0 {vdd}
vs1   s1_src   0 pwl(0 0 {ts1_on} 0 {ts1_on + 1n} {vdd} {ts1_off} {vdd} {ts1_off + 1n} 0)
vs2   s2_src   0 pwl(0 0 {ts2_on} 0 {ts2_on + 1n} {vdd} {ts2_off} {vdd} {ts2_off + 1n} 0)
vaz   az_src   0 pwl(0 0 {taz_on} 0 {taz_on + 1n} {vdd} {ts2_off} {vdd} {ts2_off + 1n} 0)
vamp  amp_src  0 pwl(0 0 {tamp_on} 0 {tamp_on + 1n} {vdd} {tamp_on + tlong} {vdd} {tamp_on + tlong + 1n} 0)
vcmp  cmp_src  0 0
vmode mode_src 0 0
rpd   pd_src   pd   1k
rsel  sel_src  sel  1k
rtx   tx_src   tx   1k
rrst  rst_src  rst  1k
rs1   s1_src   s1   1k
rs2   s2_src   s2   1k
raz   az_src   az   1k
ramp  amp_src  amp  1k
rcmp  cmp_src  cmp  1k
rmode mode_src mode 1k

* ---- column; photodiode held at VDD, FD driven ----------------------------------------------
xcol vdd 0 ibias pdn pd sel tx rst s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout flag col column
xpd pdn 0 photodiode
vpdn pdn_src 0 {vdd}
rpdn pdn_src pdn 1k
cflag flag 0 20f
vfd fd_src 0 pwl(0 {fd0} {tstep} {fd0} {tstep + 20n} {fd0 - dfd})
rfd fd_src xcol.xunit.xfront.xpix.fd 10k

* ---- bench values for the control section ----------------------------------------------
btcmp  tcmp_n  0 v={tcmp}
btoff  toff_n  0 v={tamp_off}
btend  tend_n  0 v={tamp_on + tlong}
bts1   ts1_n   0 v={ts1_off}
bts2   ts2_n   0 v={ts2_off}

.save v(vout) v(col) v(tcmp_n) v(toff_n) v(tend_n) v(ts1_n) v(ts2_n)
.tran 1n 4.4u 0 2n

.control
set num_threads=1
echo "gmin = 1e-16"

* ---- settling of a large read ------------------------------------------------------------
run
let tc = v(tcmp_n)[0]
let to = v(toff_n)[0]
let te = v(tend_n)[0] - 5n
let vout_cmp = -1
let vout_off = -1
let vout_end = -1
meas tran vout_cmp find v(vout) at=$&tc
meas tran vout_off find v(vout) at=$&to
meas tran vout_end find v(vout) at=$&te
if vout_cmp < 0 | vout_off < 0 | vout_end < 0
  echo "amp_settle: a sample was not found; no figure"
else
  let settle_cmp_uv = 1e6*(vout_cmp - vout_end)
  let settle_off_uv = 1e6*(vout_off - vout_end)
  let vout_final_v = vout_end
  echo "vout_final_v = $&vout_final_v"
  echo "settle_cmp_uv = $&settle_cmp_uv"
  echo "settle_amp_fall_uv = $&settle_off_uv"
end

* ---- low end: small steps either side of the dark level ------------------------------
* Each run leaves VOUT at the end of AMP and COL's swing in shell variables.
foreach step 0.06 0 -0.1
  alterparam dfd = $step
  reset
  run
  let te = v(tend_n)[0] - 5n
  let t1 = v(ts1_n)[0]
  let t2 = v(ts2_n)[0]
  let vout_e = -1
  let col_1 = -1
  let col_2 = -1
  meas tran vout_e find v(vout) at=$&te
  meas tran col_1 find v(col) at=$&t1
  meas tran col_2 find v(col) at=$&t2
  if vout_e < 0 | col_1 < 0 | col_2 < 0
    echo "amp_settle: a low-end sample was not found; no figure"
    set low_fail = 1
  end
  let swing_ = col_1 - col_2
  set vout_last = "$&vout_e"
  set swing_last = "$&swing_"
  if $step > 0
    set vout_up = $vout_last
    set swing_up = $swing_last
  end
  if $step = 0
    set vout_zero = $vout_last
    set swing_zero = $swing_last
  end
end

if $?low_fail
  echo "amp_settle: no low-end figure"
else
  let gain_small = ($vout_up - $vout_zero)/($swing_up - $swing_zero)
  let vout_line = $vout_zero + gain_small*($swing_last - $swing_zero)
  let vout_low_v = $vout_last
  let low_err_uv = 1e6*($vout_last - vout_line)
  echo "gain_small = $&gain_small"
  echo "vout_low_v = $&vout_low_v"
  echo "low_err_uv = $&low_err_uv"
end
.endc
.end
