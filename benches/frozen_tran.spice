frozen_tran: frozen autozero charge, transient over seeds against .noise
* =============================================================================
* frozen_tran.spice: frozen autozero noise, transient against .noise
* =============================================================================
* Two seeded white sources stand in for noise in the autozero loop: one in
* series with VCM (the OTA's input), one in series with VREF_CDS (Cf's
* bottom plate). Each sits beside a 1 kOhm bench resistor and has density
* dens, so .noise of the same resistors, scaled by dens over their thermal
* density, predicts the frozen term that the sources leave at VOUT.
*
* The transient repeats one cycle: autozero with C1 held and S2 on, AZ off
* with the sources stopped 5 ns later, AMP one tick after, VOUT read at the
* end of AMP. A deck runs one seed, so the samples are the cycles of one run;
* each autozero lasts over ten of the loop's time constants and forgets the
* cycle before it. The spread of VOUT over ncycle cycles is compared with
* the two resistors' .noise contributions to the charge frozen
* on INN, NG V(INN) - G V(CSB) - (G/2) V(CFB), and to the form with V(OUT1).
* Figures are referred back to one resistor's density (uV at VOUT).
.option gmin=1e-16
.option reltol=1e-4
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/column.spice
.include photodiode.spice

* ---- bench levels, as in column_harness.spice --------------------------------------
.param vcm=0.6 vref_cds=0.45 vref_dif=0.8
.param gchain=1.967
.param vth_hi={vref_dif + 35m*gchain} vth_lo={vref_dif - 35m*gchain}

* ---- seeded sources, one seed a run ------------------------------------------------------------------
* Held steps of tstep: one-sided density 2 sigma^2 tstep, flat well past the
* loop's bandwidth (about 5 MHz) and the switches' corners (about 50 MHz).
.param dens=120n tstep=1n ncycle=60
.param tfreeze=400n tamp={tfreeze + 20n} tread={tamp + 500n} tcycle=1u
.param sigma={dens/sqrt(2*tstep)}

* ---- supply and bias ----------------------------------------------------------------------
vdd vdd 0 {vdd}
ibias vdd ibias dc 2u

* ---- references through 1 kOhm, with the seeded sources ---------------------------
vvcm      vcm_src      0 {vcm} ac 1
vvref_cds vref_cds_src 0 {vref_cds}
vvref_dif vref_dif_src 0 {vref_dif}
vvth_hi   vth_hi_src   0 {vth_hi}
vvth_lo   vth_lo_src   0 {vth_lo}
rvcm      vcm_noisy    vcm      1k
rvref_cds vref_noisy   vref_cds 1k
rvref_dif vref_dif_src vref_dif 1k
rvth_hi   vth_hi_src   vth_hi   1k
rvth_lo   vth_lo_src   vth_lo   1k

vrnd_cm  rnd_cm  0 dc 0 trrandom(2 {tstep} 0 {sigma} 0)
vrnd_ref rnd_ref 0 dc 0 trrandom(2 {tstep} 0 {sigma} 0)
vgate    gate    0 pulse(1 0 {tfreeze + 5n} 0.1n 0.1n {tcycle - tfreeze - 5.2n} {tcycle})
bnz_cm   vcm_noisy  vcm_src      v=v(rnd_cm)*v(gate)
bnz_ref  vref_noisy vref_cds_src v=v(rnd_ref)*v(gate)

* ---- controls through 1 kOhm: end of autozero, then amplify ----------------------------
vpd   pd_src   0 0
vsel  sel_src  0 {vdd}
vtx   tx_src   0 0
vrst  rst_src  0 {vdd}
vs1   s1_src   0 0
vs2   s2_seq   0 pulse({vdd} 0 {tfreeze} 1n 1n {tcycle - tfreeze - 42n} {tcycle})
vaz   az_seq   0 pulse({vdd} 0 {tfreeze} 1n 1n {tcycle - tfreeze - 42n} {tcycle})
vamp  amp_seq  0 pulse(0 {vdd} {tamp} 1n 1n {tread - tamp} {tcycle})
* offsets that set the amplify configuration for .ac, zero in the transient
vs2_set  s2_src  s2_seq  0
vaz_set  az_src  az_seq  0
vamp_set amp_src amp_seq 0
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
cflag flag 0 20f

* ---- DC paths for the floating nodes, noiseless ------------------------------------------
vfd_set fd_set 0 {vdd}
rfd_set fd_set xcol.xunit.xfront.xpix.fd 1e12 noisy=0
rh1_set col xcol.xunit.xfront.xsh.h1 1e12 noisy=0
rh2_set col xcol.xunit.xfront.xsh.h2 1e12 noisy=0
rfb_set vout xcol.xunit.xdiff.inn 1e11 noisy=0
* AC test source at OUT2, off until used
iout2 0 xcol.xunit.out2 dc 0 ac 0

* ---- bench values for the control section -----------------------------------------
bdens    dens_n    0 v={dens}
btemp    ntemp     0 v=temper
btread   tread_n   0 v={tread}
btcycle  tcycle_n  0 v={tcycle}
bncycle  ncycle_n  0 v={ncycle}

* ---- charge frozen on INN, as seen at VOUT, and the form with OUT1 ----------------------
efz_inn  fz_inn  0       xcol.xunit.xdiff.inn 0 1
efz_csb  fz_csb  fz_inn  xcol.xunit.xdiff.csb 0 -2
efz_cfb  frozen  fz_csb  xcol.xunit.xdiff.cfb 0 -1
efo_inn  fo_inn  0       xcol.xunit.xdiff.inn 0 1
efo_out1 fo_out1 fo_inn  xcol.xunit.out1      0 -2
efo_cfb  frozen1 fo_out1 xcol.xunit.xdiff.cfb 0 -1

.control
set num_threads=1
echo "gmin = 1e-16"

* ---- gains, amplify configuration -----------------------------------------------------
op
let vsup_ = v(vdd)
let nscale_ = v(dens_n)/sqrt(4*1.380649e-23*(273.15 + v(ntemp))*1k)
let tread_ = v(tread_n)
let tcycle_ = v(tcycle_n)
let ncycle_ = v(ncycle_n)
set vsup = "$&vsup_"
set tcycle = "$&tcycle_"
set ncycle = "$&ncycle_"
set nscale = "$&nscale_"
set tread = "$&tread_"
alter @vs2_set[dc] = -$vsup
alter @vaz_set[dc] = -$vsup
alter @vamp_set[dc] = $vsup
op
ac dec 1 10k 10k
let ng_ = real(v(vout)/v(vcm))
set ng = "$&ng_"
alter @vvcm[acmag] = 0
alter @iout2[acmag] = 1
ac dec 1 10k 10k
let g_ = -real(v(vout)/v(xcol.xunit.out2))
set g = "$&g_"
alter @iout2[acmag] = 0
alter @vvcm[acmag] = 1
alter @vs2_set[dc] = 0
alter @vaz_set[dc] = 0
alter @vamp_set[dc] = 0

* ---- .noise at the end of autozero --------------------------------------------------
op
let gcfb_ = -$g/2
alter @efz_inn[gain] = $ng
alter @efz_csb[gain] = -$g
alter @efz_cfb[gain] = $&gcfb_
alter @efo_inn[gain] = $ng
alter @efo_out1[gain] = -$g
alter @efo_cfb[gain] = $&gcfb_
noise v(frozen) vvcm dec 20 1k 10G 1
let cm_ = onoise_total_rvcm
let ref_ = onoise_total_rvref_cds
set n_cm = "$&cm_"
set n_ref = "$&ref_"
noise v(frozen1) vvcm dec 20 1k 10G 1
let cm_ = onoise_total_rvcm
let ref_ = onoise_total_rvref_cds
set o_cm = "$&cm_"
set o_ref = "$&ref_"

* ---- transient over cycles -------------------------------------------------------------
* The first cycle starts from the operating point and is left out.
let tstop_ = ($ncycle + 1)*$tcycle
set tstop = "$&tstop_"
tran 0.25n $tstop 0 0.5n
let ncycle = $ncycle
let vread = vector(ncycle)
let k = 0
while k < ncycle
  let tk = (k + 1)*$tcycle + $tread
  let vread_k = -1
  meas tran vread_k find v(vout) at=$&tk
  let vread[k] = vread_k
  echo "cycle_read $&k $&vread_k"
  let k = k + 1
end

* ---- spread against prediction -------------------------------------------------------------
let nscale = $nscale
let mean_v = mean(vread)
let spread = sqrt(mean((vread - mean_v)^2)*ncycle/(ncycle - 1))
let pred = nscale*sqrt($n_cm^2 + $n_ref^2)
let pred_out1 = nscale*sqrt($o_cm^2 + $o_ref^2)
let tran_uv = 1e6*spread/nscale
let noise_uv = 1e6*pred/nscale
let noise_out1_uv = 1e6*pred_out1/nscale
let ratio = spread/pred
let ratio_out1 = spread/pred_out1
let ng = $ng
let g = $g
echo "noise_gain = $&ng"
echo "signal_gain = $&g"
echo "cycles = $&ncycle"
echo "frozen_tran_uv = $&tran_uv"
echo "frozen_noise_uv = $&noise_uv"
echo "frozen_out1_noise_uv = $&noise_out1_uv"
echo "tran_over_noise = $&ratio"
echo "tran_over_out1_noise = $&ratio_out1"
.endc
.end
