logic_seq: co-simulated sequencer, row timing, flush rule and column order
* =============================================================================
* logic_seq.spice: sequencer bench through d_cosim and kit buffers
* =============================================================================
*
* Sixteen row reads: reset rule (R0-R4), a 1 ms parked hold, reads R5-R6, a
* restart between rows, the rule again (R7-R11), and four sampled reads
* (R12-R15) whose FLAG patterns give every column a code of its own, so a
* column out of place in the d_cosim vectors is caught. FLAGs and moved are
* given in hexadecimal, flag15 .. flag0.
*
*   read  frame mode flags  expected
*   R0    0     1    ffff   flush (partial frame)
*   R1    1     1    ffff   flush
*   R2    1     0    ffff   normal, masked
*   R3    1     1    ffff   difference, masked, moved 0000
*   R4    1     1    ffff   difference, moved ffff
*   R5    0     1    0000   difference, moved 0000
*   R6    0     0    ffff   normal, moved 0000
*   R7    0     1    ffff   flush after restart, moved 0000
*   R8    1     1    ffff   flush
*   R9    1     1    ffff   difference, masked
*   R10   1     1    ffff   difference, masked
*   R11   1     1    ffff   difference, moved ffff
*   R12   1     1    5555   difference, moved 5555
*   R13   1     1    3333   difference, moved 3333
*   R14   1     1    0f0f   difference, moved 0f0f
*   R15   1     1    00ff   difference, moved 00ff
*
* wake is 1 exactly when moved is not 0000.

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
* Every FLAG follows one waveform up to R11, then the patterns of R12-R15
vflag0  flag0_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0 1012400n 0 1012402n {vdd}
+ 1024400n {vdd} 1024402n {vdd} 1026400n {vdd} 1026402n {vdd}
+ 1028400n {vdd} 1028402n {vdd} 1030400n {vdd} 1030402n {vdd})
vflag1  flag1_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0 1012400n 0 1012402n {vdd}
+ 1024400n {vdd} 1024402n 0 1026400n 0 1026402n {vdd}
+ 1028400n {vdd} 1028402n {vdd} 1030400n {vdd} 1030402n {vdd})
vflag2  flag2_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0 1012400n 0 1012402n {vdd}
+ 1024400n {vdd} 1024402n {vdd} 1026400n {vdd} 1026402n 0
+ 1028400n 0 1028402n {vdd} 1030400n {vdd} 1030402n {vdd})
vflag3  flag3_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0 1012400n 0 1012402n {vdd}
+ 1024400n {vdd} 1024402n 0 1026400n 0 1026402n 0
+ 1028400n 0 1028402n {vdd} 1030400n {vdd} 1030402n {vdd})
vflag4  flag4_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0 1012400n 0 1012402n {vdd}
+ 1024400n {vdd} 1024402n {vdd} 1026400n {vdd} 1026402n {vdd}
+ 1028400n {vdd} 1028402n 0 1030400n 0 1030402n {vdd})
vflag5  flag5_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0 1012400n 0 1012402n {vdd}
+ 1024400n {vdd} 1024402n 0 1026400n 0 1026402n {vdd}
+ 1028400n {vdd} 1028402n 0 1030400n 0 1030402n {vdd})
vflag6  flag6_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0 1012400n 0 1012402n {vdd}
+ 1024400n {vdd} 1024402n {vdd} 1026400n {vdd} 1026402n 0
+ 1028400n 0 1028402n 0 1030400n 0 1030402n {vdd})
vflag7  flag7_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0 1012400n 0 1012402n {vdd}
+ 1024400n {vdd} 1024402n 0 1026400n 0 1026402n 0
+ 1028400n 0 1028402n 0 1030400n 0 1030402n {vdd})
vflag8  flag8_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0 1012400n 0 1012402n {vdd}
+ 1024400n {vdd} 1024402n {vdd} 1026400n {vdd} 1026402n {vdd}
+ 1028400n {vdd} 1028402n {vdd} 1030400n {vdd} 1030402n 0)
vflag9  flag9_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0 1012400n 0 1012402n {vdd}
+ 1024400n {vdd} 1024402n 0 1026400n 0 1026402n {vdd}
+ 1028400n {vdd} 1028402n {vdd} 1030400n {vdd} 1030402n 0)
vflag10 flag10_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0 1012400n 0 1012402n {vdd}
+ 1024400n {vdd} 1024402n {vdd} 1026400n {vdd} 1026402n 0
+ 1028400n 0 1028402n {vdd} 1030400n {vdd} 1030402n 0)
vflag11 flag11_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0 1012400n 0 1012402n {vdd}
+ 1024400n {vdd} 1024402n 0 1026400n 0 1026402n 0
+ 1028400n 0 1028402n {vdd} 1030400n {vdd} 1030402n 0)
vflag12 flag12_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0 1012400n 0 1012402n {vdd}
+ 1024400n {vdd} 1024402n {vdd} 1026400n {vdd} 1026402n {vdd}
+ 1028400n {vdd} 1028402n 0 1030400n 0 1030402n 0)
vflag13 flag13_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0 1012400n 0 1012402n {vdd}
+ 1024400n {vdd} 1024402n 0 1026400n 0 1026402n {vdd}
+ 1028400n {vdd} 1028402n 0 1030400n 0 1030402n 0)
vflag14 flag14_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0 1012400n 0 1012402n {vdd}
+ 1024400n {vdd} 1024402n {vdd} 1026400n {vdd} 1026402n 0
+ 1028400n 0 1028402n 0 1030400n 0 1030402n 0)
vflag15 flag15_src 0 pwl(0 0 300n 0 302n {vdd} 1009900n {vdd} 1009902n 0 1012400n 0 1012402n {vdd}
+ 1024400n {vdd} 1024402n 0 1026400n 0 1026402n 0
+ 1028400n 0 1028402n 0 1030400n 0 1030402n 0)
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
+ 1022562n 0 1024400n 0 1024402n {vdd} 1024560n {vdd}
+ 1024562n 0 1026400n 0 1026402n {vdd} 1026560n {vdd}
+ 1026562n 0 1028400n 0 1028402n {vdd} 1028560n {vdd}
+ 1028562n 0 1030400n 0 1030402n {vdd} 1030560n {vdd}
+ 1030562n 0)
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
+ 1022547n 0 1024505n 0 1024507n {vdd} 1024545n {vdd}
+ 1024547n 0 1026505n 0 1026507n {vdd} 1026545n {vdd}
+ 1026547n 0 1028505n 0 1028507n {vdd} 1028545n {vdd}
+ 1028547n 0 1030505n 0 1030507n {vdd} 1030545n {vdd}
+ 1030547n 0)

rclk_en    clk_en_src   clk_en   1k
rrst_n     rst_n_src    rst_n    1k
rrestart   restart_src  restart  1k
rmode_req  mode_req_src mode_req 1k
rframe     frame_src    frame    1k
rstart     start_src    start    1k
rflag0     flag0_src    flag0    1k
rflag1     flag1_src    flag1    1k
rflag2     flag2_src    flag2    1k
rflag3     flag3_src    flag3    1k
rflag4     flag4_src    flag4    1k
rflag5     flag5_src    flag5    1k
rflag6     flag6_src    flag6    1k
rflag7     flag7_src    flag7    1k
rflag8     flag8_src    flag8    1k
rflag9     flag9_src    flag9    1k
rflag10    flag10_src   flag10   1k
rflag11    flag11_src   flag11   1k
rflag12    flag12_src   flag12   1k
rflag13    flag13_src   flag13   1k
rflag14    flag14_src   flag14   1k
rflag15    flag15_src   flag15   1k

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
cmoved0  moved0  0 50f
cmoved1  moved1  0 50f
cmoved2  moved2  0 50f
cmoved3  moved3  0 50f
cmoved4  moved4  0 50f
cmoved5  moved5  0 50f
cmoved6  moved6  0 50f
cmoved7  moved7  0 50f
cmoved8  moved8  0 50f
cmoved9  moved9  0 50f
cmoved10 moved10 0 50f
cmoved11 moved11 0 50f
cmoved12 moved12 0 50f
cmoved13 moved13 0 50f
cmoved14 moved14 0 50f
cmoved15 moved15 0 50f
cwake    wake    0 50f
cbusy    busy    0 50f

.save v(vdd) v(clk) v(pd) v(sel) v(rst_b) v(tx) v(s1) v(s2) v(az) v(amp) v(cmp)
+ v(mode) v(wake) v(busy)
+ v(moved0) v(moved1) v(moved2) v(moved3) v(moved4) v(moved5) v(moved6) v(moved7)
+ v(moved8) v(moved9) v(moved10) v(moved11) v(moved12) v(moved13) v(moved14) v(moved15)

.control
set num_threads=1
echo "gmin = 1e-16"
tran 20u 1033u

* -----------------------------------------------------------------------------
* Read-by-read checks
* -----------------------------------------------------------------------------
let half = 0.5*v(vdd)[0]
* kind: 0 flush, 1 normal, 2 difference
let kind   = vector(16)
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
let kind[12] = 2
let kind[13] = 2
let kind[14] = 2
let kind[15] = 2
* moved after each read, as a number with moved0 as its lowest bit
let moved_word = 0*kind
let moved_word[4] = 65535
let moved_word[11] = 65535
let moved_word[12] = 21845
let moved_word[13] = 13107
let moved_word[14] = 3855
let moved_word[15] = 255

let errors = 0
let read = 0
let t_start = vector(16)
repeat 16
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
  meas tran wake_end find v(wake) at=$&tt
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
  let bad = bad + ((wake_end gt half) ne (moved_word[read] gt 0))
  let bad = bad + flush*((rst_b_tx lt half) eq 0) + flush*(s1_mid gt half)
  let bad = bad + flush*(s2_max gt half) + flush*(amp_max gt half) + flush*(cmp_max gt half)
  let bad = bad + normal*((rst_b_early lt half) eq 0) + normal*(rst_b_late lt half)
  let bad = bad + normal*(cmp_max gt half) + normal*(mode_mid gt half)
  let bad = bad + diff*(rst_b_early lt half) + diff*((rst_b_late lt half) eq 0)
  let bad = bad + diff*((cmp_max gt half) eq 0) + diff*((mode_mid gt half) eq 0)
  let bad = bad + (1 - flush)*((s1_mid gt half) eq 0) + (1 - flush)*(rst_b_tx lt half)
  let bad = bad + (1 - flush)*((s2_max gt half) eq 0) + (1 - flush)*((amp_max gt half) eq 0)

  * each column against its own bit of the read's word
  let column = 0
  let weight = 1
  let bad_moved = 0
  repeat 16
    meas tran moved_end find v(moved$&column) at=$&tt
    let moved_want = floor(moved_word[read]/weight) - 2*floor(moved_word[read]/(2*weight))
    let bad_moved = bad_moved + ((moved_end gt half) ne moved_want)
    let column = column + 1
    let weight = 2*weight
  end
  let bad = bad + bad_moved

  if bad gt 0
    echo "read $&read: $&bad failed checks, $&bad_moved of them on moved"
  end
  let errors = errors + bad
  let read = read + 1
end

* the parked clock holds every output through the 1 ms gap
meas tran wake_hold_min min v(wake) from=12u to=1009u
meas tran pd_hold_min min v(pd) from=12u to=1009u
meas tran clk_hold_min min v(clk) from=11u to=1009u
let bad = (wake_hold_min lt half) + (pd_hold_min lt half) + (clk_hold_min lt half)
let column = 0
repeat 16
  meas tran moved_hold_min min v(moved$&column) from=12u to=1009u
  let bad = bad + (moved_hold_min lt half)
  let column = column + 1
end
if bad gt 0
  echo "parked hold: $&bad failed checks"
end
let errors = errors + bad

* each release follows its start request, and no read follows the last
let scheduled = vector(16)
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
let scheduled[12] = 1024.505u
let scheduled[13] = 1026.505u
let scheduled[14] = 1028.505u
let scheduled[15] = 1030.505u
let late = t_start - scheduled
let bad = length(late)*mean((late lt 0) + (late gt 60n))
meas tran pd_after_min min v(pd) from=1032.3u to=1033u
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
let expected[1] = 340
let measured[2] = normal_rst_b_rise_ns
let expected[2] = 460
let measured[3] = s1_rise_ns
let expected[3] = 500
let measured[4] = az_rise_ns
let expected[4] = 600
let measured[5] = s1_fall_ns
let expected[5] = 860
let measured[6] = tx_rise_ns
let expected[6] = 1100
let measured[7] = tx_fall_ns
let expected[7] = 1260
let measured[8] = s2_rise_ns
let expected[8] = 1260
let measured[9] = s2_fall_ns
let expected[9] = 1580
let measured[10] = az_fall_ns
let expected[10] = 1580
let measured[11] = amp_rise_ns
let expected[11] = 1600
let measured[12] = amp_fall_ns
let expected[12] = 1960
let measured[13] = pd_rise_ns
let expected[13] = 1980
let measured[14] = sel_off_ns
let expected[14] = 1980
let measured[15] = diff_rst_b_fall_ns
let expected[15] = 880
let measured[16] = diff_rst_b_rise_ns
let expected[16] = 980
let measured[17] = cmp_rise_ns
let expected[17] = 1900
let measured[18] = cmp_fall_ns
let expected[18] = 1980
let timing_errors = length(measured)*mean(abs(measured - expected) gt 0.5)
if timing_errors gt 0
  echo "edge times off the table (ns, measured then expected):"
  print measured expected
end

if errors eq 0
  echo "reads = 16"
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
