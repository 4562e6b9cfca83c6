motion: motion flag against true change after 1 ms holds
* =============================================================================
* motion.spice: aimed frame-to-frame changes, flags judged by true change
* =============================================================================
* Difference reads 1 ms apart. R0 is the flush row; R1 and R2 are masked
* frames at two light levels that calibrate the column's swing per light
* current in this very run (corner and mismatch sample). The light of every
* later frame is aimed from that slope at a true change (this frame's fresh
* signal minus the last one's) of 0, -+5, -+66 and -+150 mV, each step taken
* from a steady frame so that transfer lag stays small. The post script
* judges each flag by the true change measured on the column line. With
* extra=1 four more reads aimed at -+20 and -+50 mV follow; they are not
* judged, and every read prints its VOUT margin to each threshold.
* Every excursion goes toward more light and then back. At ss_cold the 7 pA
* base can sit only 70 mV above the dark level on the column line, so a step
* toward dark clips there. The small steps are aimed at 5 mV because frames
* at steady light still drift by up to 3 mV.
.option gmin=1e-16
.include column_harness.spice

* ---- frame plan ------------------------------------------------------------------
.param tframe=1m t0=1u
.param ia=4p ib=7p
.param extra=0
.param nread={15 + 4*extra}
.param tstop={t0 + (nread-1)*tframe + 2.6u}
* light changes 1.5 us after each read's start, once its transfer is over
.param tl={t0 + 1.5u}

* ---- sequencer inputs ----------------------------------------------------------------
vclk_en  clk_en_src  0 pulse(0 {vdd} {t0-200n} 2n 2n 3u {tframe})
vrst_n   rst_n_src   0 pwl(0 0 {tpower} 0 {tpower+2n} {vdd})
vstart   start_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vframe   frame_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vrestart restart_src 0 0
vmode    mode_src    0 {vdd}

* ---- calibration: ideal bench sample-and-holds of the fresh signal of R1 and R2 ----------------
* Each tracks COL through 1 S into 1 nF over the last 60 ns of S2 (read time 1.52-1.58 us).
vw1 w1 0 pwl(0 0 {t0+1*tframe+1.52u} 0 {t0+1*tframe+1.521u} 1 {t0+1*tframe+1.58u} 1 {t0+1*tframe+1.581u} 0)
vw2 w2 0 pwl(0 0 {t0+2*tframe+1.52u} 0 {t0+2*tframe+1.521u} 1 {t0+2*tframe+1.58u} 1 {t0+2*tframe+1.581u} 0)
bsh1 sh1 0 i = v(w1)*(v(sh1) - v(col))
bsh2 sh2 0 i = v(w2)*(v(sh2) - v(col))
csh1 sh1 0 1n
csh2 sh2 0 1n
.ic v(sh1)=0 v(sh2)=1

* ---- light --------------------------------------------------------------------------------
* cal: 1 while the light is fixed (R0-R2); ical the fixed light in pA;
* aim: the cumulative aimed change in volts from R2's fresh signal.
vcal  cal  0 pwl(0 1 {tl+2*tframe} 1 {tl+2*tframe+0.1u} 0)
vical ical 0 pwl(0 0 {tpower} {ia*1e12} {tl+1*tframe} {ia*1e12} {tl+1*tframe+0.1u} {ib*1e12})
vaim  aim  0 pwl(0 0
+ {tl+3*tframe}  0      {tl+3*tframe+0.1u}  -5m
+ {tl+5*tframe}  -5m    {tl+5*tframe+0.1u}  0
+ {tl+7*tframe}  0      {tl+7*tframe+0.1u}  -66m
+ {tl+9*tframe}  -66m   {tl+9*tframe+0.1u}  0
+ {tl+11*tframe} 0      {tl+11*tframe+0.1u} -150m
+ {tl+13*tframe} -150m  {tl+13*tframe+0.1u} 0
+ {tl+14*tframe} 0      {tl+14*tframe+0.1u} -20m
+ {tl+15*tframe} -20m   {tl+15*tframe+0.1u} 0
+ {tl+16*tframe} 0      {tl+16*tframe+0.1u} -50m
+ {tl+17*tframe} -50m   {tl+17*tframe+0.1u} 0)

* reads after the flush, for the control section
vnsampled nsampled 0 {nread - 1}
rnsampled nsampled 0 1meg
vextra    xtra     0 {extra}
rextra    xtra     0 1meg
* swing per light current from R1 and R2 (V/A, negative), never used before R2's sample
bslope slope 0 v = (v(sh2) - v(sh1))/(ib - ia)
blight pdn 0 i = v(cal)*v(ical)*1e-12 + (1 - v(cal))*max(ib + v(aim)/min(v(slope), -1e9), 0)

.save v(vdd) v(col) v(vout) v(s1) v(s2) v(wake) v(slope) v(vmark) v(fmark) v(vth_hi) v(vth_lo) v(nsampled)
* The maximum step is set apart from the print step: ngspice would cap it at 2 ns.
.tran 2n {tstop} 0 5u

.control
set num_threads=1
echo "gmin = 1e-16"
run

let vh = 0.5*v(vdd)[length(v(vdd))-1]
let nsampled = v(nsampled)[0]
let nfail = 0
let slope_mv_pa = v(slope)[length(v(slope))-1]*1e-9
echo "motion slope: $&slope_mv_pa mV per pA"
let k = 1
while k <= nsampled
  let ts1 = -1
  let ts2 = -1
  meas tran ts1 when v(s1)=$&vh fall=$&k
  meas tran ts2 when v(s2)=$&vh fall=$&k
  if ts1 < 0 | ts2 < 0
    let nfail = nfail + 1
  else
    let vheld = -1
    let vfresh = -1
    let vflag = -1
    meas tran vheld find v(col) when v(s1)=$&vh fall=$&k
    meas tran vfresh find v(col) when v(s2)=$&vh fall=$&k
    meas tran vflag find v(wake) when v(fmark)=$&vh fall=$&k
    let vout_k = -1
    meas tran vout_k find v(vout) when v(vmark)=$&vh fall=$&k
    let vthh = -1
    let vthl = -1
    meas tran vthh find v(vth_hi) when v(vmark)=$&vh fall=$&k
    meas tran vthl find v(vth_lo) when v(vmark)=$&vh fall=$&k
    * a low wake can read a few hundred pV below zero, so -1 marks a miss
    if vheld < 0 | vfresh < 0 | vflag < -0.5 | vout_k < 0 | vthh < 0 | vthl < 0
      let nfail = nfail + 1
    else
      let above_mv = 1000*(vout_k - vthh)
      let below_mv = 1000*(vthl - vout_k)
      echo "motion_margin $&k $&above_mv $&below_mv"
      let judged = 0
      if k >= 3 & k <= 14
        let judged = 1
      end
      let flagbit = 0
      if vflag > vh
        let flagbit = 1
      end
      echo "motion_read $&k $&judged $&vfresh $&vheld $&flagbit"
    end
  end
  let k = k + 1
end
if nfail > 0
  echo "motion: $&nfail reads were not found"
  echo "motion_read broken"
end
.endc
.end
