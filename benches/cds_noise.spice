cds_noise: normal-mode CDS noise referred to the column line
* =============================================================================
* cds_noise.spice: CDS noise estimate, each sampled term once
* =============================================================================
* An estimate from .noise of three static configurations of the column (DC
* controls, no sequencer). Each sample's variance is the integrated noise of
* its node while it tracks, and reaches VOUT by its own transfer:
*
*   term     configuration        node and transfer to VOUT
*   hold1    S1, AZ on            H1, through follower 1 and G
*   hold2    S2, AZ on, S1 off    H2, through follower 2 and G
*   frozen   S2, AZ on, S1 off    charge on INN when the feedback switch opens:
*                                 NG V(INN) - G V(CSB) - (G/2) V(CFB)
*   amp      AMP on               VOUT, continuous
*
* NG and G are measured in the amplify configuration (VCM to VOUT, OUT2 to
* VOUT). The switch resistance of each hold is inside its .noise, so kT/C
* is not added again. Follower 1's own noise at the end of autozero is in
* the frozen term and follower 2's in amp. Every term is referred to the
* column line by the chain gain G x gbuf.
*
* The frozen charge is taken on the plates of Cs and Cf (CSB, CFB), not on
* OUT1: the switch between OUT1 and CSB carries the loop's noise current, and
* noise that only rides the plates capacitively leaves the charge unchanged.
* The frozen_tran bench checks this form against a transient over seeded
* sources. C1 is held in the frozen term's configuration, as at the end of
* autozero, so its sample is counted once, in hold1.
*
* Credits. The band is 1 kHz to 10 GHz. Below 1 kHz each term is common to
* samples taken within 1.1 us of each other and cancels in the difference
* (power gain under 5e-5 at 1 kHz). Inside the band no correlation is
* credited: the pixel follower's flicker in hold1 and hold2, and the OTA's
* noise in frozen and amp, are summed as independent. The FD reset's kT/C
* is common to both samples of a normal read and is left out.
.option gmin=1e-16
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/column.spice
.include photodiode.spice

* ---- bench levels, as in column_harness.spice --------------------------------------
.param vcm=0.6 vref_cds=0.45 vref_dif=0.8
.param gchain=1.967
.param vth_hi={vref_dif + 35m*gchain} vth_lo={vref_dif - 35m*gchain}

* simulator temperature in degrees C
btemp ntemp 0 v=temper

* ---- supply and bias ----------------------------------------------------------------------
vdd vdd 0 {vdd}
ibias vdd ibias dc 2u

* ---- references through 1 kOhm ----------------------------------------------------------
vvcm      vcm_src      0 {vcm} ac 1
vvref_cds vref_cds_src 0 {vref_cds}
vvref_dif vref_dif_src 0 {vref_dif}
vvth_hi   vth_hi_src   0 {vth_hi}
vvth_lo   vth_lo_src   0 {vth_lo}
rvcm      vcm_src      vcm      1k
rvref_cds vref_cds_src vref_cds 1k
rvref_dif vref_dif_src vref_dif 1k
rvth_hi   vth_hi_src   vth_hi   1k
rvth_lo   vth_lo_src   vth_lo   1k

* ---- controls through 1 kOhm: amplify first --------------------------------------------
vpd   pd_src   0 0
vsel  sel_src  0 {vdd}
vtx   tx_src   0 0
vrst  rst_src  0 {vdd}
vs1   s1_src   0 0
vs2   s2_src   0 0
vaz   az_src   0 0
vamp  amp_src  0 {vdd}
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

* ---- column; photodiode held at VDD --------------------------------------------------------
xcol vdd 0 ibias pdn pd sel tx rst s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout flag col column
xpd pdn 0 photodiode
vpdn pdn_src 0 {vdd}
rpdn pdn_src pdn 1k
* flag load: the sequencer input and its wire
cflag flag 0 20f

* ---- DC paths for the floating nodes, noiseless ------------------------------------------
* Hazard: leakage alone leaves FD near 0.8 V and a held C1 or C2 near 1.45 V
* in an operating point, and the amplifier's loop is open at DC through Cf.
* The corners of 0.1-1 TOhm lie below 10 Hz.
vfd_set fd_set 0 {vdd}
rfd_set fd_set xcol.xunit.xfront.xpix.fd 1e12 noisy=0
rfb_set vout xcol.xunit.xdiff.inn 1e11 noisy=0
* held C1 and C2 at COL's level
rh1_set col xcol.xunit.xfront.xsh.h1 1e12 noisy=0
rh2_set col xcol.xunit.xfront.xsh.h2 1e12 noisy=0

* ---- test sources, AC off until used; VCM is the noise input ---------------------------------------------------
iinj  0 col        dc 0 ac 0
iout2 0 xcol.xunit.out2  dc 0 ac 0

* ---- charge frozen on INN, as seen at VOUT --------------------------------------------
* frozen = ng V(INN) - g V(CSB) - (g/2) V(CFB); the gains are set once measured
efz_inn  fz_inn  0      xcol.xunit.xdiff.inn 0 1
efz_csb  fz_csb  fz_inn xcol.xunit.xdiff.csb  0 -2
efz_cfb  frozen  fz_csb  xcol.xunit.xdiff.cfb 0 -1

.control
set num_threads=1
echo "gmin = 1e-16"
* Scalars are carried across analyses as shell variables: each analysis
* makes a new plot, and a plot's vectors are not seen from the next.
set nfail = 0

* ==========================================================================
* Amplify: S1, S2 and AZ off, AMP on
* ==========================================================================
op
let temp_ = v(ntemp)
let vsup_ = v(vdd)
set temp_c = "$&temp_"
set vsup = "$&vsup_"
let vout_a = v(vout)
let inn_a = v(xcol.xunit.xdiff.inn)
let out2_a = v(xcol.xunit.out2)
let h2_a = v(xcol.xunit.xfront.xsh.h2)
echo "amplify: vout_v = $&vout_a inn_v = $&inn_a out2_v = $&out2_a h2_v = $&h2_a"
if vout_a < 0.35 | vout_a > 1.25 | out2_a > $vsup - 0.1 | h2_a < 0.25
  echo "cds_noise: amplify operating point out of range"
  set nfail = 1
end

* noise gain, VCM to VOUT
ac dec 1 10k 10k
let ng_ = real(v(vout)/v(vcm))
set ng = "$&ng_"

* signal gain, OUT2 to VOUT
alter @vvcm[acmag] = 0
alter @iout2[acmag] = 1
ac dec 1 10k 10k
let g_ = -real(v(vout)/v(xcol.xunit.out2))
set g = "$&g_"
alter @iout2[acmag] = 0
alter @vvcm[acmag] = 1

noise v(vout) vvcm dec 20 1k 10G
let on_ = onoise_total
set on_amp = "$&on_"

* ==========================================================================
* End of autozero: S2 tracks, AZ on, C1 held
* ==========================================================================
alter @vamp[dc] = 0
alter @vs2[dc] = $vsup
alter @vaz[dc] = $vsup
op
let col_z = v(col)
let out1_z = v(xcol.xunit.out1)
let out2_z = v(xcol.xunit.out2)
let inn_z = v(xcol.xunit.xdiff.inn)
echo "autozero: col_v = $&col_z out1_v = $&out1_z out2_v = $&out2_z inn_v = $&inn_z"
if col_z < 0.25 | out1_z > $vsup - 0.1 | out2_z > $vsup - 0.1
  echo "cds_noise: autozero operating point out of range"
  set nfail = 1
end

* follower 2's gain
alter @vvcm[acmag] = 0
alter @iinj[acmag] = 1
ac dec 1 1k 1k
let gbuf2_ = real(v(xcol.xunit.out2)/v(col))
set gbuf2 = "$&gbuf2_"
alter @iinj[acmag] = 0
alter @vvcm[acmag] = 1

noise v(xcol.xunit.xfront.xsh.h2) vvcm dec 20 1k 10G
let on_ = onoise_total
set on_h2 = "$&on_"

let gcfb_ = -$g/2
alter @efz_inn[gain] = $ng
alter @efz_csb[gain] = -$g
alter @efz_cfb[gain] = $&gcfb_
noise v(frozen) vvcm dec 20 1k 10G
let on_ = onoise_total
set on_frozen = "$&on_"

* parts of the frozen term, each alone
noise v(xcol.xunit.xdiff.inn) vvcm dec 20 1k 10G
let on_ = onoise_total
set on_inn = "$&on_"
noise v(xcol.xunit.out1) vvcm dec 20 1k 10G
let on_ = onoise_total
set on_out1 = "$&on_"

* ==========================================================================
* Reset sample: S1 tracks, AZ on
* ==========================================================================
alter @vs2[dc] = 0
alter @vs1[dc] = $vsup
op
let fd_t = v(xcol.xunit.xfront.xpix.fd)
let col_t = v(col)
let out1_t = v(xcol.xunit.out1)
echo "track: fd_v = $&fd_t col_v = $&col_t out1_v = $&out1_t"
if fd_t < $vsup - 0.1 | col_t < 0.25 | out1_t > $vsup - 0.1
  echo "cds_noise: tracking operating point out of range"
  set nfail = 1
end

* follower 1's gain
alter @vvcm[acmag] = 0
alter @iinj[acmag] = 1
ac dec 1 1k 1k
let gbuf1_ = real(v(xcol.xunit.out1)/v(col))
set gbuf1 = "$&gbuf1_"
alter @iinj[acmag] = 0
alter @vvcm[acmag] = 1

noise v(xcol.xunit.xfront.xsh.h1) vvcm dec 20 1k 10G
let on_ = onoise_total
set on_h1 = "$&on_"

* ==========================================================================
* Sum
* ==========================================================================
if $nfail > 0 | $gbuf1 < 0.5 | $gbuf1 > 1.1 | $gbuf2 < 0.5 | $gbuf2 > 1.1 | $g < 1.5 | $g > 2.1 | $ng < 2 | $ng > 4
  echo "cds_noise: gbuf1 = $gbuf1 gbuf2 = $gbuf2 g = $g ng = $ng; no figure"
else
  let g = $g
  let ng = $ng
  let gbuf = 0.5*($gbuf1 + $gbuf2)
  let chain = g*gbuf
  let hold1 = g*$gbuf1*$on_h1/chain
  let hold2 = g*$gbuf2*$on_h2/chain
  let frozen = $on_frozen/chain
  let amp = $on_amp/chain
  let vn2 = hold1^2 + hold2^2 + frozen^2 + amp^2
  let vn_uv = 1e6*sqrt(vn2)

  let temp_c = $temp_c
  let gbuf1 = $gbuf1
  let gbuf2 = $gbuf2
  let inn_out_uv = 1e6*$on_inn
  let out1_out_uv = 1e6*$on_out1
  let hold1_uv = 1e6*hold1
  let hold2_uv = 1e6*hold2
  let frozen_uv = 1e6*frozen
  let amp_uv = 1e6*amp
  echo "estimate: hold1, hold2, frozen autozero charge and amplify, each once"
  echo "temp_c = $&temp_c"
  echo "gbuf1 = $&gbuf1"
  echo "gbuf2 = $&gbuf2"
  echo "signal_gain = $&g"
  echo "noise_gain = $&ng"
  echo "chain_gain = $&chain"
  echo "inn_az_uv = $&inn_out_uv"
  echo "out1_az_uv = $&out1_out_uv"
  echo "hold1_uv = $&hold1_uv"
  echo "hold2_uv = $&hold2_uv"
  echo "frozen_uv = $&frozen_uv"
  echo "amp_uv = $&amp_uv"
  echo "vn_uv = $&vn_uv"
end
.endc
.end
