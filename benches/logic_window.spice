logic_window: window comparator, flags, offsets, kickback and idle current
* =============================================================================
* logic_window.spice: window comparator reads, offsets, kick and idle current
* =============================================================================
*
* VOUT comes from the OTA in closed loop: an ideal level through 69 kOhm
* into 0.5 pF (the 0.4 pF MIM load and ~0.1 pF of feedback network; 69k x
* 0.5p is the 4.6 MHz crossover), so a kick on VOUT lingers as it does in
* the column. Thresholds through 1 kOhm (the window adds 1 pF each).
* Sixteen reads of 400 ns from 1 us, CMP one 20 ns pulse 300 ns into each:
* VOUT -20, +3, -3, +20 mV about VTH_HI and +20, -3, +3, -20 mV about VTH_LO,
* first in the difference-mode window (0.8 V +/- 68.8 mV), then at the
* common-mode limits (VTH_HI = 1.1 V, VTH_LO = 0.55 V). Then VOUT ramps
* 8 mV across each threshold, up and down, 0.25 mV a clock (CMP every
* 200 ns, so each clock's reclose has settled), for the decision error of
* each comparator; then CMP stops and PD clears both latches for the idle
* current. PD is also high for the first 0.5 us, so no latch starts undecided.

.option gmin=1e-16
.include ../spice/window.spice

.param th_hi=0.8688 th_lo=0.7312 width=0.1376
* lowest common mode 0.55 V: the lvt pair's threshold at ss_cold (0 C)
.param cm_top=1.1 cm_bot=0.55
* reads: start of read k at t1 + k*tr, CMP at +300 ns
.param t1=1u tr=400n
* ramps: four segments of 35 clocks (3 held, 32 ramped) from tramp
.param tramp=7.4u tseg=7u

vdd vdd 0 {vdd}

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------
vvout vout_src 0 pwl(0 {th_hi-0.02}
+ {t1+1*tr} {th_hi-0.02}  {t1+1*tr+2n} {th_hi+0.003}
+ {t1+2*tr} {th_hi+0.003} {t1+2*tr+2n} {th_hi-0.003}
+ {t1+3*tr} {th_hi-0.003} {t1+3*tr+2n} {th_hi+0.02}
+ {t1+4*tr} {th_hi+0.02}  {t1+4*tr+2n} {th_lo+0.02}
+ {t1+5*tr} {th_lo+0.02}  {t1+5*tr+2n} {th_lo-0.003}
+ {t1+6*tr} {th_lo-0.003} {t1+6*tr+2n} {th_lo+0.003}
+ {t1+7*tr} {th_lo+0.003} {t1+7*tr+2n} {th_lo-0.02}
+ {t1+8*tr} {th_lo-0.02}  {t1+8*tr+2n} {cm_top-0.02}
+ {t1+9*tr} {cm_top-0.02}  {t1+9*tr+2n} {cm_top+0.003}
+ {t1+10*tr} {cm_top+0.003} {t1+10*tr+2n} {cm_top-0.003}
+ {t1+11*tr} {cm_top-0.003} {t1+11*tr+2n} {cm_top+0.02}
+ {t1+12*tr} {cm_top+0.02}  {t1+12*tr+2n} {cm_bot+0.02}
+ {t1+13*tr} {cm_bot+0.02}  {t1+13*tr+2n} {cm_bot-0.003}
+ {t1+14*tr} {cm_bot-0.003} {t1+14*tr+2n} {cm_bot+0.003}
+ {t1+15*tr} {cm_bot+0.003} {t1+15*tr+2n} {cm_bot-0.02}
+ {tramp} {cm_bot-0.02} {tramp+2n} {th_hi-0.004}
+ {tramp+600n} {th_hi-0.004} {tramp+tseg} {th_hi+0.004}
+ {tramp+tseg+600n} {th_hi+0.004} {tramp+2*tseg} {th_hi-0.004}
+ {tramp+2*tseg+2n} {th_lo+0.004}
+ {tramp+2*tseg+600n} {th_lo+0.004} {tramp+3*tseg} {th_lo-0.004}
+ {tramp+3*tseg+600n} {th_lo-0.004} {tramp+4*tseg} {th_lo+0.004})
vvth_hi vth_hi_src 0 pwl(0 {th_hi} {t1+8*tr} {th_hi} {t1+8*tr+2n} {cm_top}
+ {t1+12*tr} {cm_top} {t1+12*tr+2n} {cm_bot+width} {tramp} {cm_bot+width} {tramp+2n} {th_hi})
vvth_lo vth_lo_src 0 pwl(0 {th_lo} {t1+8*tr} {th_lo} {t1+8*tr+2n} {cm_top-width}
+ {t1+12*tr} {cm_top-width} {t1+12*tr+2n} {cm_bot} {tramp} {cm_bot} {tramp+2n} {th_lo})
* CMP: 16 read pulses, then 176 ramp clocks (in series, never both high)
vcmp_r cmp_src cmp_mid pulse(0 {vdd} {t1+300n} 1n 1n 19n {tr} 16)
vcmp_c cmp_mid 0 pulse(0 {vdd} {tramp+100n} 1n 1n 19n 200n 140)

* PD: clears the latches at the start and for the idle current
vpd pd_src 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 36.2u 0 36.202u {vdd})
rpd pd_src pd 1k

rvout   vout_src   vout   69k
rvth_hi vth_hi_src vth_hi 1k
rvth_lo vth_lo_src vth_lo 1k
rcmp    cmp_src    cmp    1k

* -----------------------------------------------------------------------------
* Window and its load
* -----------------------------------------------------------------------------
xwindow vout vth_hi vth_lo cmp flag pd vdd 0 window
* OTA output node: 0.4 pF MIM load plus feedback network (estimate)
cvout vout 0 0.5p
* sequencer input bridge and 100 um of wire (estimate)
cflag flag 0 10f

.save v(vdd) i(vdd) v(vout) v(vth_hi) v(vth_lo) v(cmp) v(flag)

.control
set num_threads=1
echo "gmin = 1e-16"
tran 0.1n 37.4u
let half = 0.5*v(vdd)[0]
let errors = 0
let failed = 0

* -----------------------------------------------------------------------------
* Idle supply current in power-down, 1 us after the last CMP pulse
* -----------------------------------------------------------------------------
let idle = 1e3
meas tran idle avg i(vdd) from=36.4u to=37.4u
if idle eq 1e3
  let failed = failed + 1
end
let idle_na = -1e9*idle

* -----------------------------------------------------------------------------
* Reads: FLAG by the end of CMP and at the sequencer's sample (+60 ns);
* VOUT's largest move while CMP is high and at the sample
* -----------------------------------------------------------------------------
let expected = vector(16)
let k = 0
repeat 16
  let expected[k] = (k - 4*floor(k/4)) eq 1 | (k - 4*floor(k/4)) eq 3
  let k = k + 1
end
let decided = vector(16)
let held = vector(16)
let kick_mv = 0
let reclose_mv = 0
let k = 0
repeat 16
  let tc = 1u + k*400n + 300n
  let ta = tc + 20n
  let tb = tc + 60n
  let tp = tc - 1n
  let fa = -1e3
  let fb = -1e3
  let v0 = -1e3
  let vlo = -1e3
  let vhi = -1e3
  let vb = -1e3
  meas tran fa find v(flag) at=$&ta
  meas tran fb find v(flag) at=$&tb
  meas tran v0 find v(vout) at=$&tp
  meas tran vlo min v(vout) from=$&tc to=$&ta
  meas tran vhi max v(vout) from=$&tc to=$&ta
  meas tran vb find v(vout) at=$&tb
  if (fa lt -100) | (fb lt -100) | (v0 lt -100) | (vlo lt -100) | (vhi lt -100) | (vb lt -100)
    let failed = failed + 1
  end
  let decided[k] = fa gt half
  let held[k] = fb gt half
  let kick_mv = max(kick_mv, 1000*max(abs(vlo - v0), abs(vhi - v0)))
  let reclose_mv = max(reclose_mv, 1000*abs(vb - v0))
  echo "read $&k: flag $&fa then $&fb, vout $&v0 before, $&vlo to $&vhi while high, $&vb at the sample"
  let k = k + 1
end
let step_errors = length(expected)*mean((decided ne expected) + (held ne expected))
let errors = errors + step_errors

* decision time of the 3 mV reads, each of which moves FLAG
let delay_max = 0
let k = 0
repeat 16
  let r = k - 4*floor(k/4)
  if (r eq 1) | (r eq 2)
    let tc = 1u + k*400n + 300n
    let tcross = -1e3
    if r eq 1
      meas tran tcross when v(flag)=$&half rise=1 td=$&tc
    else
      meas tran tcross when v(flag)=$&half fall=1 td=$&tc
    end
    let d = tcross - tc
    if (d lt 0) | (d gt 20n)
      let errors = errors + 1
      let delay_max = 99n
    else
      if d gt delay_max
        let delay_max = d
      end
    end
  end
  let k = k + 1
end
let decision_ns = 1e9*delay_max

* -----------------------------------------------------------------------------
* Decision error from the ramps: trip points up and down, 0.25 mV a clock
* -----------------------------------------------------------------------------
* clock i rises at tramp + 100n + i*200n; segment j = floor(i/35) ramps from
* its 4th clock: above up, above down, below down, below up
let up_hi = 99
let down_hi = 99
let down_lo = 99
let up_lo = 99
let prev = 0
let i = 0
repeat 140
  let tclk = 7.4u + 100n + i*200n
  let ta = tclk + 20n
  let fa = -1e3
  meas tran fa find v(flag) at=$&ta
  if fa lt -100
    let failed = failed + 1
  end
  let f = fa gt half
  let j = floor(i/35)
  let m = i - 35*j
  let tstart = 7.4u + j*7u + 600n
  let frac = (tclk - tstart)/6.4u
  if (j eq 0) | (j eq 3)
    let vin = -4 + 8*frac
  else
    let vin = 4 - 8*frac
  end
  if (m gt 3) & (f ne prev)
    if (j eq 0) & (up_hi eq 99)
      let up_hi = vin
    end
    if (j eq 1) & (down_hi eq 99)
      let down_hi = vin
    end
    if (j eq 2) & (down_lo eq 99)
      let down_lo = vin
    end
    if (j eq 3) & (up_lo eq 99)
      let up_lo = vin
    end
  end
  let prev = f
  let i = i + 1
end
* a trip is the first clock past the threshold: the up and down trips
* straddle the threshold by a step each, so their mean is centred
let offset_above_mv = 0.5*(up_hi + down_hi)
let offset_below_mv = 0.5*(up_lo + down_lo)
let hysteresis_mv = max(abs(up_hi - down_hi), abs(up_lo - down_lo)) - 0.25
let missing = (up_hi eq 99) + (down_hi eq 99) + (up_lo eq 99) + (down_lo eq 99)
let errors = errors + missing

if failed gt 0
  echo "logic_window: $&failed measures failed; no figure"
else
  echo "errors = $&errors"
  echo "step_errors = $&step_errors"
  if missing eq 0
    echo "offset_above_mv = $&offset_above_mv"
    echo "offset_below_mv = $&offset_below_mv"
    echo "hysteresis_mv = $&hysteresis_mv"
  end
  echo "decision_ns = $&decision_ns"
  echo "kick_mv = $&kick_mv"
  echo "reclose_mv = $&reclose_mv"
  echo "idle_na = $&idle_na"
end
.endc
.end
