* =============================================================================
* diff_hold.spice: difference error after a hold, three light levels
* =============================================================================
* Each light level: a restart (flush row), two preconditioning normal reads,
* a normal read, a 1 ms hold and a difference read, all at equal charge.
* The error is the difference output referred to the column line. The
* including deck sets the frame, the light and the maximum step.
.include column_harness.spice

* ---- frame plan --------------------------------------------------------------
.param tframe=1m t0=1u nper=5 tmax=5u
.param tlevel={nper*tframe}
.param idark=0 imid=5p ifull=9p
.param tstop={t0 + 3*tlevel - tframe + 2.6u}

* ---- sequencer inputs -------------------------------------------------------------
* restart ahead of each level's first read, while the clock already runs
vclk_en  clk_en_src  0 pulse(0 {vdd} {t0-200n} 2n 2n 3u {tframe})
vrst_n   rst_n_src   0 pwl(0 0 {tpower} 0 {tpower+2n} {vdd})
vstart   start_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vframe   frame_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vrestart restart_src 0 pulse(0 {vdd} {t0-120n} 2n 2n 30n {tlevel})
vmode    mode_src    0 pulse(0 {vdd} {t0+(nper-1.5)*tframe} 2n 2n {tframe} {tlevel})

* ---- light: one level per block of reads, changed just after a read's transfer -------------
ilight pdn 0 pwl(0 {idark} {t0+tlevel-tframe+1.5u} {idark} {t0+tlevel-tframe+1.6u} {imid}
+ {t0+2*tlevel-tframe+1.5u} {imid} {t0+2*tlevel-tframe+1.6u} {ifull})

.save v(vdd) v(col) v(vout) v(s1) v(s2) v(vmark)
* The maximum step is set apart from the print step: ngspice would cap it at 2 ns.
.tran 2n {tstop} 0 {tmax}

.control
set num_threads=1
echo "gmin = 1e-16"
run

let vh = 0.5*v(vdd)[length(v(vdd))-1]
let vref_cds = 0.45
let vref_dif = 0.8
let gchain = 1.967
* sampled reads per level: three normal, one difference
let nlevel = 3
let nsampled = 4
let nfail = 0
let worst = 0
let level = 0
while level < nlevel
  * the level's last normal read and its difference read
  let kn = level*nsampled + 3
  let kd = kn + 1
  let ts2n = -1
  let ts1n = -1
  let ts2d = -1
  meas tran ts2n when v(s2)=$&vh fall=$&kn
  meas tran ts1n when v(s1)=$&vh fall=$&kn
  meas tran ts2d when v(s2)=$&vh fall=$&kd
  if ts2n < 0 | ts1n < 0 | ts2d < 0
    let nfail = nfail + 1
  else
    let vrst = -1
    let vsig = -1
    let voutn = -1
    let voutd = -1
    meas tran vrst find v(col) when v(s1)=$&vh fall=$&kn
    meas tran vsig find v(col) when v(s2)=$&vh fall=$&kn
    meas tran voutn find v(vout) when v(vmark)=$&vh fall=$&kn
    meas tran voutd find v(vout) when v(vmark)=$&vh fall=$&kd
    if vrst < 0 | vsig < 0 | voutn < 0 | voutd < 0
      let nfail = nfail + 1
    else
      let swing_mv = 1000*(vrst - vsig)
      let cds_mv = 1000*(voutn - vref_cds)/gchain
      let err_level_mv = 1000*(voutd - vref_dif)/gchain
      echo "level $&level: swing_mv = $&swing_mv cds_mv = $&cds_mv err_mv = $&err_level_mv"
      if level = 0
        * dark signal booked per frame: the dark level's swing
        echo "dark_swing_mv = $&swing_mv"
      end
      if abs(err_level_mv) > abs(worst)
        let worst = err_level_mv
      end
    end
  end
  let level = level + 1
end

if nfail > 0
  echo "$&nfail measures found nothing; no figure"
else
  let err_mv = abs(worst)
  echo "signed_err_mv = $&worst"
  echo "err_mv = $&err_mv"
end
.endc
