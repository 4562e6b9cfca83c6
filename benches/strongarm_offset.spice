strongarm_offset: input-referred offset of the window's StrongARM latches
* =============================================================================
* strongarm_offset.spice: StrongARM trip points at both window thresholds
* =============================================================================
* Two latches as the window uses them, one at each threshold's common mode.
* The OTA-side input comes through 69 kOhm into 0.5 pF (the closed-loop
* output of the differencing stage), the threshold through 1 kOhm into its
* 1 pF decoupling MIM. Each input ramps 12 mV either side of its threshold,
* 0.2 mV a clock, up and then down; the trip points' mean is the offset and
* their difference the hysteresis. Offsets are referred to VOUT.
* The maximum step is 5 ns: at 20 ns the held SR latch could flip between
* clocks in the solver alone, which gave false trip points.

.option gmin=1e-16
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- levels and ramp ----------------------------------------------------------
.param th_hi=0.8688 th_lo=0.7312
.param span=12m tstart=2u tramp=24u thold=1u
.param tdown={tstart + tramp + thold}
.param tstop={tdown + tramp + 0.8u}

vdd vdd 0 {vdd}

* ---- clock: 20 ns pulses every 200 ns through a kit buffer ------------------------
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 20n 200n)
xbuf_clk clk_src 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2

* ---- thresholds ------------------------------------------------------------------
vth_hi vth_hi_src 0 {th_hi}
vth_lo vth_lo_src 0 {th_lo}
rth_hi vth_hi_src vth_hi 1k
rth_lo vth_lo_src vth_lo 1k
xcth_hi vth_hi 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xcth_lo vth_lo 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* ---- VOUT stand-ins: parked below the trip, then up and down ------------------------
vout_hi vout_hi_src 0 pwl(0 {th_hi-2.5*span} {tstart} {th_hi-2.5*span} {tstart+2n} {th_hi-span}
+ {tstart+tramp} {th_hi+span} {tdown} {th_hi+span} {tdown+tramp} {th_hi-span})
vout_lo vout_lo_src 0 pwl(0 {th_lo+2.5*span} {tstart} {th_lo+2.5*span} {tstart+2n} {th_lo+span}
+ {tstart+tramp} {th_lo-span} {tdown} {th_lo-span} {tdown+tramp} {th_lo+span})
rout_hi vout_hi_src vout_hi 69k
rout_lo vout_lo_src vout_lo 69k
xcout_hi vout_hi 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xcout_lo vout_lo 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1

* ---- latches, wired as in the window ------------------------------------------------
xabove vout_hi vth_hi cmp above vdd 0 strongarm
xbelow vth_lo  vout_lo cmp below vdd 0 strongarm
cabove above 0 5f
cbelow below 0 5f

.save v(vout_hi) v(vout_lo) v(vth_hi) v(vth_lo) v(above) v(below) v(vdd)
.tran 1n {tstop} 0 5n

.control
set num_threads=1
echo "gmin = 1e-16"
run

let vh = 0.5*v(vdd)[0]
let nfail = 0
* start of the down ramp: tstart + tramp + thold
let tdown = 27u

* ---- trip points: first output change on each ramp ------------------------------------
let t_hi_up = -1
let t_hi_dn = -1
let t_lo_up = -1
let t_lo_dn = -1
meas tran t_hi_up when v(above)=$&vh rise=1 from=2.01u
meas tran t_hi_dn when v(above)=$&vh fall=1 from=$&tdown
meas tran t_lo_up when v(below)=$&vh rise=1 from=2.01u
meas tran t_lo_dn when v(below)=$&vh fall=1 from=$&tdown

if t_hi_up < 0 | t_hi_dn < 0 | t_lo_up < 0 | t_lo_dn < 0
  echo "strongarm_offset: a latch did not trip on a ramp"
  let nfail = 1
else
  meas tran v_hi_up find v(vout_hi) at=$&t_hi_up
  meas tran r_hi_up find v(vth_hi) at=$&t_hi_up
  meas tran v_hi_dn find v(vout_hi) at=$&t_hi_dn
  meas tran r_hi_dn find v(vth_hi) at=$&t_hi_dn
  meas tran v_lo_up find v(vout_lo) at=$&t_lo_up
  meas tran r_lo_up find v(vth_lo) at=$&t_lo_up
  meas tran v_lo_dn find v(vout_lo) at=$&t_lo_dn
  meas tran r_lo_dn find v(vth_lo) at=$&t_lo_dn

* above flags VOUT over VTH_HI; below flags VOUT under VTH_LO
  let offset_hi_mv = 1000*((v_hi_up - r_hi_up) + (v_hi_dn - r_hi_dn))/2
  let hyst_hi_mv = 1000*((v_hi_up - r_hi_up) - (v_hi_dn - r_hi_dn))
  let offset_lo_mv = 1000*((v_lo_up - r_lo_up) + (v_lo_dn - r_lo_dn))/2
  let hyst_lo_mv = 1000*((v_lo_dn - r_lo_dn) - (v_lo_up - r_lo_up))
  echo "offset_hi_mv = $&offset_hi_mv"
  echo "hyst_hi_mv = $&hyst_hi_mv"
  echo "offset_lo_mv = $&offset_lo_mv"
  echo "hyst_lo_mv = $&hyst_lo_mv"
end
echo "errors = $&nfail"
.endc
.end
