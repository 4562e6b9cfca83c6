logic_seq: co-simulated sequencer, row timing and flush rule
* =============================================================================
* logic_seq.spice: sequencer bench through d_cosim and kit buffers
* =============================================================================
*
* Twelve row reads: reset rule (R0-R4), a 1 ms parked hold, reads R5-R6, a
* restart between rows, and the rule again (R7-R11).
*
*   read  frame mode flag  expected
*   R0    0     1    1     flush (partial frame)
*   R1    1     1    1     flush
*   R2    1     0    1     normal, masked
*   R3    1     1    1     difference, masked, motion 0
*   R4    1     1    1     difference, motion 1
*   R5    0     1    0     difference, motion 0
*   R6    0     0    1     normal, motion 0
*   R7    0     1    1     flush after restart, motion 0
*   R8    1     1    1     flush
*   R9    1     1    1     difference, masked
*   R10   1     1    1     difference, masked
*   R11   1     1    1     difference, motion 1

.option gmin=1e-16
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include seq_drive.spice

vdd vdd 0 {vdd}

* -----------------------------------------------------------------------------
* Inputs through 1 kOhm, 2 ns edges
* -----------------------------------------------------------------------------
vclk_en clk_en_src 0 pwl(0 0 10n 0 12n {vdd} 10500n {vdd} 10502n 0
+ 1010000n 0 1010002n {vdd})
vrst_n rst_n_src 0 pwl(0 0 100n 0 102n {vdd})
vrestart restart_src 0 pwl(0 0 1014300n 0 1014302n {vdd} 1014340n {vdd} 1014342n 0)
vflag flag_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0
+ 1012400n 0 1012402n {vdd})
vmode_req mode_req_src 0 pwl(0 0 300n 0 302n {vdd} 4400n {vdd} 4402n 0
+ 4560n 0 4562n {vdd} 1012400n {vdd} 1012402n 0 1012560n 0 1012562n {vdd})
vframe frame_src 0 pwl(0 0 2400n 0 2402n {vdd} 2560n {vdd}
+ 2562n 0 4400n 0 4402n {vdd} 4560n {vdd}
+ 4562n 0 6400n 0 6402n {vdd} 6560n {vdd}
+ 6562n 0 8400n 0 8402n {vdd} 8560n {vdd}
+ 8562n 0 1016400n 0 1016402n {vdd} 1016560n {vdd}
+ 1016562n 0 1018400n 0 1018402n {vdd} 1018560n {vdd}
+ 1018562n 0 1020400n 0 1020402n {vdd} 1020560n {vdd}
+ 1020562n 0 1022400n 0 1022402n {vdd} 1022560n {vdd}
+ 1022562n 0)
vstart start_src 0 pwl(0 0 505n 0 507n {vdd} 545n {vdd}
+ 547n 0 2505n 0 2507n {vdd} 2545n {vdd}
+ 2547n 0 4505n 0 4507n {vdd} 4545n {vdd}
+ 4547n 0 6505n 0 6507n {vdd} 6545n {vdd}
+ 6547n 0 8505n 0 8507n {vdd} 8545n {vdd}
+ 8547n 0 1010505n 0 1010507n {vdd} 1010545n {vdd}
+ 1010547n 0 1012505n 0 1012507n {vdd} 1012545n {vdd}
+ 1012547n 0 1014505n 0 1014507n {vdd} 1014545n {vdd}
+ 1014547n 0 1016505n 0 1016507n {vdd} 1016545n {vdd}
+ 1016547n 0 1018505n 0 1018507n {vdd} 1018545n {vdd}
+ 1018547n 0 1020505n 0 1020507n {vdd} 1020545n {vdd}
+ 1020547n 0 1022505n 0 1022507n {vdd} 1022545n {vdd}
+ 1022547n 0)

rclk_en    clk_en_src   clk_en   1k
rrst_n     rst_n_src    rst_n    1k
rrestart   restart_src  restart  1k
rflag      flag_src     flag     1k
rmode_req  mode_req_src mode_req 1k
rframe     frame_src    frame    1k
rstart     start_src    start    1k

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
* 50 fF each stands for a control line and its switch gates (estimate)
cpd     pd     0 50f
csel    sel    0 50f
crst_b  rst_b  0 50f
ctx     tx     0 50f
cs1     s1     0 50f
cs2     s2     0 50f
caz     az     0 50f
camp    amp    0 50f
ccmp    cmp    0 50f
cmode   mode   0 50f
cmotion motion 0 50f
cbusy   busy   0 50f

.save v(vdd) v(clk) v(pd) v(sel) v(rst_b) v(tx) v(s1) v(s2) v(az) v(amp) v(cmp)
+ v(mode) v(motion) v(busy)

.control
set num_threads=1
echo "gmin = 1e-16"
tran 20u 1025u

* -----------------------------------------------------------------------------
* Read-by-read checks
* -----------------------------------------------------------------------------
let half = 0.5*v(vdd)[0]
* kind: 0 flush, 1 normal, 2 difference
let kind   = vector(12)
let motion_expected = vector(12)
let kind[0] = 0
let kind[1] = 0
let kind[2] = 1
let kind[3] = 2
let kind[4] = 2
let kind[5] = 2
let kind[6] = 1
let kind[7] = 0
let kind[8] = 0
let kind[9] = 2
let kind[10] = 2
let kind[11] = 2
let motion_expected = 0*motion_expected
let motion_expected[4] = 1
let motion_expected[11] = 1

let errors = 0
let read = 0
let t_start = vector(12)
repeat 12
  let n = read + 1
  let t0 = -1
  meas tran t0 when v(pd)=$&half fall=$&n
  if t0 lt 0
    echo "read $&read: no power-down release"
    let errors = errors + 1
  end
  let t_start[read] = t0

  let tt = t0 + 0.1u
  meas tran rst_b_early find v(rst_b) at=$&tt
  let tt = t0 + 0.4u
  meas tran s1_mid find v(s1) at=$&tt
  let tt = t0 + 0.66u
  meas tran rst_b_late find v(rst_b) at=$&tt
  let tt = t0 + 0.88u
  meas tran tx_mid find v(tx) at=$&tt
  meas tran rst_b_tx find v(rst_b) at=$&tt
  meas tran busy_mid find v(busy) at=$&tt
  meas tran sel_mid find v(sel) at=$&tt
  let tt = t0 + 1.0u
  meas tran mode_mid find v(mode) at=$&tt
  let tt = t0 + 1.75u
  meas tran motion_end find v(motion) at=$&tt
  meas tran pd_end find v(pd) at=$&tt
  let tt = t0 + 1.69u
  meas tran cmp_max max v(cmp) from=$&t0 to=$&tt
  meas tran s2_max max v(s2) from=$&t0 to=$&tt
  meas tran amp_max max v(amp) from=$&t0 to=$&tt

  let flush = kind[read] eq 0
  let normal = kind[read] eq 1
  let diff = kind[read] eq 2
  let bad = 0
  let bad = bad + ((tx_mid gt half) eq 0) + ((busy_mid gt half) eq 0) + ((sel_mid gt half) eq 0)
  let bad = bad + ((pd_end gt half) eq 0)
  let bad = bad + ((motion_end gt half) ne motion_expected[read])
  let bad = bad + flush*((rst_b_tx lt half) eq 0) + flush*(s1_mid gt half)
  let bad = bad + flush*(s2_max gt half) + flush*(amp_max gt half) + flush*(cmp_max gt half)
  let bad = bad + normal*((rst_b_early lt half) eq 0) + normal*(rst_b_late lt half)
  let bad = bad + normal*(cmp_max gt half) + normal*(mode_mid gt half)
  let bad = bad + diff*(rst_b_early lt half) + diff*((rst_b_late lt half) eq 0)
  let bad = bad + diff*((cmp_max gt half) eq 0) + diff*((mode_mid gt half) eq 0)
  let bad = bad + (1 - flush)*((s1_mid gt half) eq 0) + (1 - flush)*(rst_b_tx lt half)
  let bad = bad + (1 - flush)*((s2_max gt half) eq 0) + (1 - flush)*((amp_max gt half) eq 0)
  if bad gt 0
    echo "read $&read: $&bad failed checks"
  end
  let errors = errors + bad
  let read = read + 1
end

* the parked clock holds every output through the 1 ms gap
meas tran motion_hold_min min v(motion) from=12u to=1009u
meas tran pd_hold_min min v(pd) from=12u to=1009u
meas tran clk_hold_min min v(clk) from=11u to=1009u
let bad = (motion_hold_min lt half) + (pd_hold_min lt half) + (clk_hold_min lt half)
if bad gt 0
  echo "parked hold: $&bad failed checks"
end
let errors = errors + bad

* each release follows its start request, and no read follows the last
let scheduled = vector(12)
let scheduled[0] = 0.505u
let scheduled[1] = 2.505u
let scheduled[2] = 4.505u
let scheduled[3] = 6.505u
let scheduled[4] = 8.505u
let scheduled[5] = 1010.505u
let scheduled[6] = 1012.505u
let scheduled[7] = 1014.505u
let scheduled[8] = 1016.505u
let scheduled[9] = 1018.505u
let scheduled[10] = 1020.505u
let scheduled[11] = 1022.505u
let late = t_start - scheduled
let bad = length(late)*mean((late lt 0) + (late gt 60n))
meas tran pd_after_min min v(pd) from=1024.3u to=1025u
let bad = bad + (pd_after_min lt half)
if bad gt 0
  echo "read start: $&bad failed checks"
end
let errors = errors + bad

* -----------------------------------------------------------------------------
* Edge times of R2 (normal) and R3 (difference) against the table
* -----------------------------------------------------------------------------
* Each edge is the crossing of VDD/2 after the read's power-down release, in
* ns; a tick is 20 ns and every output has the same path, so it must land
* within 0.5 ns of its tick.
let timing_errors = 0
let t0 = t_start[2]
let t1 = t_start[3]
let t0e = t0 - 1n
let t1e = t1 - 1n

let e = -1
meas tran e when v(sel)=$&half rise=1 td=$&t0e
let sel_on_ns = (e - t0)*1e9
let e = -1
meas tran e when v(rst_b)=$&half fall=1 td=$&t0e
let normal_rst_b_fall_ns = (e - t0)*1e9
let e = -1
meas tran e when v(rst_b)=$&half rise=1 td=$&t0e
let normal_rst_b_rise_ns = (e - t0)*1e9
let e = -1
meas tran e when v(s1)=$&half rise=1 td=$&t0e
let s1_rise_ns = (e - t0)*1e9
let e = -1
meas tran e when v(az)=$&half rise=1 td=$&t0e
let az_rise_ns = (e - t0)*1e9
let e = -1
meas tran e when v(s1)=$&half fall=1 td=$&t0e
let s1_fall_ns = (e - t0)*1e9
let e = -1
meas tran e when v(tx)=$&half rise=1 td=$&t0e
let tx_rise_ns = (e - t0)*1e9
let e = -1
meas tran e when v(tx)=$&half fall=1 td=$&t0e
let tx_fall_ns = (e - t0)*1e9
let e = -1
meas tran e when v(s2)=$&half rise=1 td=$&t0e
let s2_rise_ns = (e - t0)*1e9
let e = -1
meas tran e when v(s2)=$&half fall=1 td=$&t0e
let s2_fall_ns = (e - t0)*1e9
let e = -1
meas tran e when v(az)=$&half fall=1 td=$&t0e
let az_fall_ns = (e - t0)*1e9
let e = -1
meas tran e when v(amp)=$&half rise=1 td=$&t0e
let amp_rise_ns = (e - t0)*1e9
let e = -1
meas tran e when v(amp)=$&half fall=1 td=$&t0e
let amp_fall_ns = (e - t0)*1e9
let e = -1
meas tran e when v(pd)=$&half rise=1 td=$&t0e
let pd_rise_ns = (e - t0)*1e9
let e = -1
meas tran e when v(sel)=$&half fall=1 td=$&t0e
let sel_off_ns = (e - t0)*1e9
let e = -1
meas tran e when v(rst_b)=$&half fall=1 td=$&t1e
let diff_rst_b_fall_ns = (e - t1)*1e9
let e = -1
meas tran e when v(rst_b)=$&half rise=1 td=$&t1e
let diff_rst_b_rise_ns = (e - t1)*1e9
let e = -1
meas tran e when v(cmp)=$&half rise=1 td=$&t1e
let cmp_rise_ns = (e - t1)*1e9
let e = -1
meas tran e when v(cmp)=$&half fall=1 td=$&t1e
let cmp_fall_ns = (e - t1)*1e9

let measured = vector(19)
let expected = vector(19)
let measured[0] = sel_on_ns
let expected[0] = 0
let measured[1] = normal_rst_b_fall_ns
let expected[1] = 40
let measured[2] = normal_rst_b_rise_ns
let expected[2] = 160
let measured[3] = s1_rise_ns
let expected[3] = 200
let measured[4] = az_rise_ns
let expected[4] = 300
let measured[5] = s1_fall_ns
let expected[5] = 600
let measured[6] = tx_rise_ns
let expected[6] = 800
let measured[7] = tx_fall_ns
let expected[7] = 960
let measured[8] = s2_rise_ns
let expected[8] = 960
let measured[9] = s2_fall_ns
let expected[9] = 1280
let measured[10] = az_fall_ns
let expected[10] = 1280
let measured[11] = amp_rise_ns
let expected[11] = 1300
let measured[12] = amp_fall_ns
let expected[12] = 1660
let measured[13] = pd_rise_ns
let expected[13] = 1680
let measured[14] = sel_off_ns
let expected[14] = 1680
let measured[15] = diff_rst_b_fall_ns
let expected[15] = 620
let measured[16] = diff_rst_b_rise_ns
let expected[16] = 720
let measured[17] = cmp_rise_ns
let expected[17] = 1600
let measured[18] = cmp_fall_ns
let expected[18] = 1680
let timing_errors = length(measured)*mean(abs(measured - expected) gt 0.5)
if timing_errors gt 0
  echo "edge times off the table (ns, measured then expected):"
  print measured expected
end

if errors eq 0
  echo "reads = 12"
end
echo "errors = $&errors"
echo "timing_errors = $&timing_errors"
if timing_errors eq 0
  echo "sel_on_ns = $&sel_on_ns"
  echo "normal_rst_b_fall_ns = $&normal_rst_b_fall_ns"
  echo "normal_rst_b_rise_ns = $&normal_rst_b_rise_ns"
  echo "s1_rise_ns = $&s1_rise_ns"
  echo "az_rise_ns = $&az_rise_ns"
  echo "s1_fall_ns = $&s1_fall_ns"
  echo "diff_rst_b_fall_ns = $&diff_rst_b_fall_ns"
  echo "diff_rst_b_rise_ns = $&diff_rst_b_rise_ns"
  echo "tx_rise_ns = $&tx_rise_ns"
  echo "tx_fall_ns = $&tx_fall_ns"
  echo "s2_rise_ns = $&s2_rise_ns"
  echo "s2_fall_ns = $&s2_fall_ns"
  echo "az_fall_ns = $&az_fall_ns"
  echo "amp_rise_ns = $&amp_rise_ns"
  echo "cmp_rise_ns = $&cmp_rise_ns"
  echo "cmp_fall_ns = $&cmp_fall_ns"
  echo "amp_fall_ns = $&amp_fall_ns"
  echo "pd_rise_ns = $&pd_rise_ns"
  echo "sel_off_ns = $&sel_off_ns"
end
.endc
.end
