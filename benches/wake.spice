wake: CDS output settling from power-down release
* =============================================================================
* wake.spice: settling of a read from power-down against an awake twin
* =============================================================================
* Two columns read the same scene from the one sequencer. Column xcol powers
* down between reads (PD from the sequencer); its twin xcola has PD held low
* by the bench, so its bias is settled long before the read. Both read in
* normal mode; frames are 20 us with the light scaled to keep the charge of
* a 1 ms frame (4 pA there, about 125 mV of COL swing, mid range).
*   read  mode    measured
*   R0    flush   -
*   R1    normal  -
*   R2    normal  settle_us: last time after PD release at which the CDS
*                 output of xcol is more than 1 mV from the awake value
* The awake value is VOUT of xcola at the read's sampling marker, the fall of
* AMP (1.96 us). The window ends there; normal reads clock no comparator, so
* no kickback falls inside it.
.option gmin=1e-16
.include column_harness.spice

* ---- frame plan ------------------------------------------------------------------
.param tframe=20u t0=1u
.param ilight={4p*1m/tframe}
.param tstop={t0 + 2*tframe + 2.6u}

* ---- sequencer inputs ----------------------------------------------------------------
vclk_en  clk_en_src  0 pulse(0 {vdd} {t0-200n} 2n 2n 3u {tframe})
vrst_n   rst_n_src   0 pwl(0 0 {tpower} 0 {tpower+2n} {vdd})
vstart   start_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vframe   frame_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vrestart restart_src 0 0
vmode    mode_src    0 0

* ---- light on the power-cycled column ------------------------------------------------
ilight pdn 0 pwl(0 0 {tpower} {ilight})

* ---- awake twin: own bias, references and light, PD held low --------------------------
* PD follows the supply ramp and falls 0.1 us after it, so the twin also
* starts from power-down.
ibias_a vdd ibias_a pwl(0 0 {tpower} 2u)
vpd_a      pd_a_src       0 pwl(0 0 {tpower} {vdd} {tpower+0.1u} {vdd} {tpower+0.102u} 0)
vvcm_a     vcm_a_src      0 pwl(0 0 {tpower} {vcm})
vvref_cds_a vref_cds_a_src 0 pwl(0 0 {tpower} {vref_cds})
vvref_dif_a vref_dif_a_src 0 pwl(0 0 {tpower} {vref_dif})
vvth_hi_a  vth_hi_a_src   0 pwl(0 0 {tpower} {vth_hi})
vvth_lo_a  vth_lo_a_src   0 pwl(0 0 {tpower} {vth_lo})
rpd_a      pd_a_src       pd_a       1k
rvcm_a     vcm_a_src      vcm_a      1k
rvref_cds_a vref_cds_a_src vref_cds_a 1k
rvref_dif_a vref_dif_a_src vref_dif_a 1k
rvth_hi_a  vth_hi_a_src   vth_hi_a   1k
rvth_lo_a  vth_lo_a_src   vth_lo_a   1k
xcola vdd 0 ibias_a pdn_a pd_a sel tx rst_b s1 s2 az amp cmp mode
+ vcm_a vref_cds_a vref_dif_a vth_hi_a vth_lo_a vout_a flag_a col_a column
ilight_a pdn_a 0 pwl(0 0 {tpower} {ilight})
* flag load: the sequencer input it would drive
cflag_a flag_a 0 20f

.save v(vdd) v(pd) v(s2) v(amp) v(col) v(col_a) v(vout) v(vout_a) v(vmark)
* The maximum step is set apart from the print step: ngspice would cap it at 2 ns.
.tran 2n {tstop} 0 5u

.control
set num_threads=1
echo "gmin = 1e-16"
run

let vh = 0.5*v(vdd)[length(v(vdd))-1]
let nfail = 0

* ---- read R2: its s2 and AMP falls, then its PD release ------------------------------
let ts2 = -1
let tamp = -1
let tpd = -1
meas tran ts2 when v(s2)=$&vh fall=2
meas tran tamp when v(amp)=$&vh fall=2
if ts2 < 0 | tamp < 0
  let nfail = nfail + 1
else
  let tsearch = ts2 - 1.9u
  meas tran tpd when v(pd)=$&vh fall=1 td=$&tsearch
  if tpd < 0 | tpd > ts2
    let nfail = nfail + 1
  end
end

if nfail > 0
  echo "wake: read R2 was not found; no figure"
else
  * ---- awake value and the power-cycled column at the sampling instant ----------------
  let vfin_a = -1
  let vfin = -1
  let tout = -1
  meas tran tout when v(vmark)=$&vh fall=2
  meas tran vfin_a find v(vout_a) at=$&tout
  meas tran vfin find v(vout) at=$&tout
  let vcol_s_a = -1
  meas tran vcol_s_a find v(col_a) at=$&ts2
  if tout < 0 | vfin_a < 0 | vfin < 0 | vcol_s_a < 0
    echo "wake: a sample was not found; no figure"
  else
    let dfin_uv = 1e6*(vfin - vfin_a)
    let cds_awake_mv = 1000*(vfin_a - 0.45)/1.967
    echo "vout_awake_v = $&vfin_a"
    echo "vout_woken_v = $&vfin"
    echo "cds_awake_mv = $&cds_awake_mv"
    echo "final_diff_uv = $&dfin_uv"
    if abs(vfin - vfin_a) > 1m
      echo "wake: the woken column is $&dfin_uv uV from the awake value at the read; no figure"
    else
      * ---- last time outside the 1 mV band, PD release to AMP fall ----------------------
      let err = abs(v(vout) - vfin_a)
      let inwin = (time ge tpd) * (time le tamp)
      let outside = (err gt 1m) * inwin
      let tlast = vecmax(outside * time)
      if tlast < tpd
        let settle_us = 0
      else
        let settle_us = 1e6*(tlast - tpd)
      end
      * the awake twin by the same rule: the settling of the read itself
      let err_a = abs(v(vout_a) - vfin_a)
      let outside_a = (err_a gt 1m) * inwin
      let tlast_a = vecmax(outside_a * time)
      if tlast_a < tpd
        let settle_awake_us = 0
      else
        let settle_awake_us = 1e6*(tlast_a - tpd)
      end
      echo "settle_awake_us = $&settle_awake_us"
      echo "settle_us = $&settle_us"

      * ---- waveform points for the datasheet, PD release to AMP fall -------------------
      * Records "wake_point T_US VOUT_MV VOUT_AWAKE_MV", time from the release, both
      * outputs interpolated between the solver's own points.
      let npoint = 40
      let ntime = length(time)
      let kpoint = 0
      while kpoint <= npoint
        let tpoint = tpd + kpoint*(tamp - tpd)/npoint
        let ibelow = floor(mean(time le tpoint)*ntime + 0.5) - 1
        let iabove = ibelow + 1
        let frac = (tpoint - time[ibelow])/(time[iabove] - time[ibelow])
        let vpoint = v(vout)[ibelow] + frac*(v(vout)[iabove] - v(vout)[ibelow])
        let vpoint_a = v(vout_a)[ibelow] + frac*(v(vout_a)[iabove] - v(vout_a)[ibelow])
        let tpoint_us = 1e6*(tpoint - tpd)
        let vpoint_mv = 1e3*vpoint
        let vpoint_a_mv = 1e3*vpoint_a
        echo "wake_point $&tpoint_us $&vpoint_mv $&vpoint_a_mv"
        let kpoint = kpoint + 1
      end
    end
  end
end
.endc
.end
