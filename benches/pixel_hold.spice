pixel_hold: drawn pixel, column-line level after a 1 ms hold against a fresh read
* =============================================================================
* pixel_hold.spice: drawn pixel, held FD against a fresh read
* =============================================================================
* The held level is COL at the end of S1 in a difference read, 1 ms after the
* last transfer. The fresh level is COL at the end of S2 in the same read, at
* the same light. Each light level is its own run.
.option gmin=1e-16
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include photodiode.spice

* ---- frame plan --------------------------------------------------------------
.param tf=1m iph=0
.param f1={tf} f2={2*tf} f3={3*tf} f4={4*tf}

* ---- supply and bias -----------------------------------------------------------
vdd   vdd 0 {vdd}
ibias vdd ibias dc 2u

* ---- row controls -------------------------------------------------------------
* The run starts inside the flush, RST_B low with TX, S1 and S2 high, so the
* operating point has no floating node. The sequencer's timing follows, counted from the end of its 15 wake ticks.
*   frame 0  flush       RST_B low 0-1.04 us, TX 0.80-0.96 us
*   frames 1-3  normal   RST_B low 0.04-0.16 us, S1 0.20-0.56, TX 0.80-0.96, S2 0.96-1.28
*   frame 4  difference  S1 0.20-0.56, RST_B low 0.58-0.68, TX 0.80-0.96, S2 0.96-1.28
* SEL and wake every frame from 0 to 1.68 us.
vsel sel_src 0 pulse({vdd} 0 1.68u 1n 1n {tf-1.68u-2n} {tf})
vpd  pd_src  0 pulse(0 {vdd} 1.68u 1n 1n {tf-1.68u-2n} {tf})

vrst rst_src 0 pwl(0 0 1.04u 0 1.041u {vdd}
+ {f1+0.04u} {vdd} {f1+0.041u} 0 {f1+0.16u} 0 {f1+0.161u} {vdd}
+ {f2+0.04u} {vdd} {f2+0.041u} 0 {f2+0.16u} 0 {f2+0.161u} {vdd}
+ {f3+0.04u} {vdd} {f3+0.041u} 0 {f3+0.16u} 0 {f3+0.161u} {vdd}
+ {f4+0.58u} {vdd} {f4+0.581u} 0 {f4+0.68u} 0 {f4+0.681u} {vdd})

vtx tx_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0
+ 0.80u 0 0.801u {vdd} 0.96u {vdd} 0.961u 0
+ {f1+0.80u} 0 {f1+0.801u} {vdd} {f1+0.96u} {vdd} {f1+0.961u} 0
+ {f2+0.80u} 0 {f2+0.801u} {vdd} {f2+0.96u} {vdd} {f2+0.961u} 0
+ {f3+0.80u} 0 {f3+0.801u} {vdd} {f3+0.96u} {vdd} {f3+0.961u} 0
+ {f4+0.80u} 0 {f4+0.801u} {vdd} {f4+0.96u} {vdd} {f4+0.961u} 0)

vs1 s1_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0
+ {f1+0.20u} 0 {f1+0.201u} {vdd} {f1+0.56u} {vdd} {f1+0.561u} 0
+ {f2+0.20u} 0 {f2+0.201u} {vdd} {f2+0.56u} {vdd} {f2+0.561u} 0
+ {f3+0.20u} 0 {f3+0.201u} {vdd} {f3+0.56u} {vdd} {f3+0.561u} 0
+ {f4+0.20u} 0 {f4+0.201u} {vdd} {f4+0.56u} {vdd} {f4+0.561u} 0)

vs2 s2_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0
+ {f1+0.96u} 0 {f1+0.961u} {vdd} {f1+1.28u} {vdd} {f1+1.281u} 0
+ {f2+0.96u} 0 {f2+0.961u} {vdd} {f2+1.28u} {vdd} {f2+1.281u} 0
+ {f3+0.96u} 0 {f3+0.961u} {vdd} {f3+1.28u} {vdd} {f3+1.281u} 0
+ {f4+0.96u} 0 {f4+0.961u} {vdd} {f4+1.28u} {vdd} {f4+1.281u} 0)

* ---- kit buffers through 1 kOhm, as from the sequencer ---------------------------
rsel sel_src sel_a 1k
rpd  pd_src  pd_a  1k
rrst rst_src rst_a 1k
rtx  tx_src  tx_a  1k
rs1  s1_src  s1_a  1k
rs2  s2_src  s2_a  1k
xbuf_sel sel_a 0 0 vdd vdd sel_i sky130_fd_sc_hd__buf_2
xbuf_pd  pd_a  0 0 vdd vdd pd    sky130_fd_sc_hd__buf_2
xbuf_rst rst_a 0 0 vdd vdd rst_i sky130_fd_sc_hd__buf_2
xbuf_tx  tx_a  0 0 vdd vdd tx_i  sky130_fd_sc_hd__buf_2
xbuf_s1  s1_a  0 0 vdd vdd s1    sky130_fd_sc_hd__buf_2
xbuf_s2  s2_a  0 0 vdd vdd s2    sky130_fd_sc_hd__buf_2

* ---- pixel, its row driver and photodiode ---------------------------------------
xdrv sel_i tx_i rst_i sel tx rst_b vdd 0 row_drv
xpix vdd 0 pdn tx rst_b sel col pixel
* the slice's other fifteen pixels and their row-line metal, as in the column
xrowl sel tx rst_b vdd 0 row_load
xpd  pdn 0 photodiode iph={iph}

* ---- column line as in the column: other rows, sink, bias, S/H ---------------------
xrows col vdd 0 rows_load
xbias ibias pd vbn vbnc vbp vbpc vdd 0 col_bias
xsink col vbn vbnc 0 col_sink
xsh   col s1 s2 out1 out2 vbp pd vdd 0 sh
* the differencing stage's Cs (two 10 x 25 um units) behind each follower
xcs1a out1 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=25 MF=1
xcs1b out1 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=25 MF=1
xcs2a out2 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=25 MF=1
xcs2b out2 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=25 MF=1

.save v(vdd) v(col) v(s1) v(s2) v(pdn) v(xpix.fd) v(tx) v(rst_b)

.control
set num_threads=1
echo "gmin = 1e-16"

* dark, mid light and full scale, as in the column's static-difference bench
let light = vector(3)
let light[0] = 0
let light[1] = 5e-12
let light[2] = 9e-12
let err = vector(3)
let nfail = 0
let worst = 0
let kick_worst = -1000
let rstb_tx_low = 1000
let level = 0

while level < 3
  let amps = light[level]
  alterparam iph = $&amps
  reset
  * The maximum step is set apart from the print step, or ngspice would cap it at 2 ns.
  tran 2n 4.0018m 0 5u

  let vh = 0.5*v(vdd)[0]
  let told = -1
  let tfresh = -1
  let vold = -1
  let vfresh = -1
  * The difference read is the fifth fall of S1 and S2: the first ends the start.
  meas tran told when v(s1)=$&vh fall=5
  meas tran tfresh when v(s2)=$&vh fall=5
  meas tran vold find v(col) when v(s1)=$&vh fall=5
  meas tran vfresh find v(col) when v(s2)=$&vh fall=5
  * both samples must fall inside the difference read's frame
  if told < 4m | tfresh < told | tfresh > 4.0017m | vold < 0 | vfresh < 0
    let nfail = nfail + 1
    echo "level $&level: the difference read was not found"
  else
    let err[level] = 1000*(vold - vfresh)
    let err_level = err[level]
    echo "level $&level: iph = $&amps col_old = $&vold col_fresh = $&vfresh difference_mv = $&err_level"
    if abs(err_level) > abs(worst)
      let worst = err_level
    end
  end

  * Reset kick: the highest FD - VDD from the release of RST_B to TX, in the
  * last normal read (frame 3) and in the difference read (frame 4); and RST_B
  * as TX rises through half VDD in the difference read.
  let fdmax_n = -1
  let fdmax_d = -1
  let ttx = -1
  let rstb_tx = -1
  meas tran fdmax_n max v(xpix.fd) from=3.00016m to=3.0008m
  meas tran fdmax_d max v(xpix.fd) from=4.00068m to=4.0008m
  meas tran ttx when v(tx)=$&vh rise=1 td=4.0007m
  meas tran rstb_tx find v(rst_b) at=$&ttx
  if fdmax_n < 0 | fdmax_d < 0 | ttx < 4.0008m | rstb_tx < 0
    let nfail = nfail + 1
    echo "level $&level: the reset kick or TX's rise was not found"
  else
    let kick_n_mv = 1000*(fdmax_n - v(vdd)[0])
    let kick_d_mv = 1000*(fdmax_d - v(vdd)[0])
    echo "level $&level: kick_normal_mv = $&kick_n_mv kick_difference_mv = $&kick_d_mv rst_b_at_tx = $&rstb_tx"
    let kick_worst = max(kick_worst, max(kick_n_mv, kick_d_mv))
    let rstb_tx_low = min(rstb_tx_low, rstb_tx)
  end
  let level = level + 1
end

if nfail > 0
  echo "no figure, $&nfail levels incomplete"
else
  let err_dark_mv = err[0]
  let err_mid_mv = err[1]
  let err_full_mv = err[2]
  let err_mv = abs(worst)
  echo "err_dark_mv = $&err_dark_mv"
  echo "err_mid_mv = $&err_mid_mv"
  echo "err_full_mv = $&err_full_mv"
  echo "err_mv = $&err_mv"
  echo "kick_mv = $&kick_worst"
  echo "rstb_tx = $&rstb_tx_low"
end
.endc
.end
