cds_lin: CDS linear range and INL against the swing on the column line
* =============================================================================
* cds_lin.spice: normal reads at 12 light levels in steady state
* =============================================================================
* Each level: a restart (flush row), nprecond preconditioning reads and one
* measured read, 1 ms frames. VOUT is taken against the swing measured on the
* column line, so transfer lag stays out of the chain's INL.
.option gmin=1e-16
.include column_harness.spice

* ---- frame plan ------------------------------------------------------------------
.param tframe=1m t0=1u
.param nprecond=1
.param nper={nprecond + 2}
.param tlevel={nper*tframe}
.param istep=1.6p
.param nlevel=12
.param tstop={t0 + nlevel*tlevel - tframe + 2.6u}

* ---- sequencer inputs ----------------------------------------------------------------
vclk_en  clk_en_src  0 pulse(0 {vdd} {t0-200n} 2n 2n 3u {tframe})
vrst_n   rst_n_src   0 pwl(0 0 {tpower} 0 {tpower+2n} {vdd})
vstart   start_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vframe   frame_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vrestart restart_src 0 pulse(0 {vdd} {t0-120n} 2n 2n 30n {tlevel})
vmode    mode_src    0 0

* ---- light: a staircase of istep per level from dark ----------------------------------
* Each level's light starts 1.5 us after the previous level's last read began.
.param tfirst={t0 + tlevel - tframe + 1.5u}
blight pdn 0 i = {istep}*max(floor((time - {tfirst})/{tlevel}) + 1, 0)

* reads per level, for the control section
vnper nper 0 {nper}
rnper nper 0 1meg

.save v(vdd) v(col) v(vout) v(s1) v(s2) v(vmark) v(nper)
* The maximum step is set apart from the print step: ngspice would cap it at 2 ns.
.tran 2n {tstop} 0 5u

.control
set num_threads=1
echo "gmin = 1e-16"
run

let vh = 0.5*v(vdd)[length(v(vdd))-1]
let vref_cds = 0.45
let nlevel = 12
let nsampled = 0
let nfail = 0
* sampled reads per level: the preconditioning ones and the measured one
let nper = v(nper)[0] - 1
let level = 0
while level < nlevel
  let k = (level + 1)*nper
  let ts1 = -1
  let ts2 = -1
  meas tran ts1 when v(s1)=$&vh fall=$&k
  meas tran ts2 when v(s2)=$&vh fall=$&k
  if ts1 < 0 | ts2 < 0
    let nfail = nfail + 1
  else
    let vrst = -1
    let vsig = -1
    let vout_k = -1
    meas tran vrst find v(col) when v(s1)=$&vh fall=$&k
    meas tran vsig find v(col) when v(s2)=$&vh fall=$&k
    meas tran vout_k find v(vout) when v(vmark)=$&vh fall=$&k
    if vrst < 0 | vsig < 0 | vout_k < 0
      let nfail = nfail + 1
    else
      let swing = vrst - vsig
      echo "cds_point $&swing $&vout_k"
    end
  end
  let level = level + 1
end
if nfail > 0
  echo "cds_lin: $&nfail measures found nothing"
  echo "cds_point broken"
end
.endc
.end
