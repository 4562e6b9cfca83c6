row_line: the row driver on one column's row lines and on the slice's sixteen pixels
* =============================================================================
* row_line.spice: RST_B's ramp, the FD kick and the far edges, column and slice
* =============================================================================
* Two circuits from the same sources in one deck:
*   (a) column  one row_drv, one drawn pixel and row_load (the other fifteen
*               pixels' gates and fifteen pitches of metal), as spice/column.spice
*   (b) slice   one row_drv and sixteen drawn pixels on the row lines, with the
*               metal's resistance between pitches (pixel 15 is the far end)
* The wire estimate a pitch in (b) is the metal's resistance, m1 0.23 um wide
* over 12.84 um at 0.125 ohm/sq (7 ohm): the drawn pixel's extraction already
* holds its pitch of row-line capacitance (SEL 2.90, TX 2.45, RST_B 3.53 fF),
* which is also what row_load carries for each of its fifteen pitches. cwire
* adds a capacitor a pitch and line on top, for a sensitivity run
* (--at cwire=1.5f); it is 0 by default, so that (a) and (b) carry one load.
* Each column line has its 127 other rows and a column sink on one col_bias.
* Every pixel is dark: the kick and the ramp do not depend on the light.
.option gmin=1e-16
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param rwire=7 cwire=0
.param f1=2u f2=4u

* ---- supply and bias ----------------------------------------------------------
vdd   vdd 0 {vdd}
ibias vdd ibias dc 2u
vpd   pd 0 0
xbias ibias pd vbn vbnc vbp vbpc vdd 0 col_bias

* ---- row controls: the sequencer's timing after its wake ticks ------------------
* The run starts inside a flush, RST_B low with TX high, so the operating point
* has no floating node.
*   0     flush       RST_B low 0-1.04 us, TX 0.80-0.96 us
*   f1    normal      RST_B low 0.04-0.16 us, TX 0.80-0.96 us
*   f2    difference  RST_B low 0.58-0.68 us, TX 0.80-0.96 us
* SEL is high from the start of each read to 1.68 us.
vsel sel_src 0 pwl(0 {vdd} 1.68u {vdd} 1.681u 0
+ {f1} 0 {f1+0.001u} {vdd} {f1+1.68u} {vdd} {f1+1.681u} 0
+ {f2} 0 {f2+0.001u} {vdd} {f2+1.68u} {vdd} {f2+1.681u} 0)
vrst rst_src 0 pwl(0 0 1.04u 0 1.041u {vdd}
+ {f1+0.04u} {vdd} {f1+0.041u} 0 {f1+0.16u} 0 {f1+0.161u} {vdd}
+ {f2+0.58u} {vdd} {f2+0.581u} 0 {f2+0.68u} 0 {f2+0.681u} {vdd})
vtx tx_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0
+ 0.80u 0 0.801u {vdd} 0.96u {vdd} 0.961u 0
+ {f1+0.80u} 0 {f1+0.801u} {vdd} {f1+0.96u} {vdd} {f1+0.961u} 0
+ {f2+0.80u} 0 {f2+0.801u} {vdd} {f2+0.96u} {vdd} {f2+0.961u} 0)

* ---- kit buffers through 1 kOhm, as from the sequencer, one set a circuit --------
rsel sel_src sel_r 1k
rrst rst_src rst_r 1k
rtx  tx_src  tx_r  1k
xbsela sel_r 0 0 vdd vdd sel_ia sky130_fd_sc_hd__buf_2
xbrsta rst_r 0 0 vdd vdd rst_ia sky130_fd_sc_hd__buf_2
xbtxa  tx_r  0 0 vdd vdd tx_ia  sky130_fd_sc_hd__buf_2
xbselb sel_r 0 0 vdd vdd sel_ib sky130_fd_sc_hd__buf_2
xbrstb rst_r 0 0 vdd vdd rst_ib sky130_fd_sc_hd__buf_2
xbtxb  tx_r  0 0 vdd vdd tx_ib  sky130_fd_sc_hd__buf_2

* ---- (a) the column ------------------------------------------------------------------
xdrva sel_ia tx_ia rst_ia sela txa rstba vdd 0 row_drv
xpa   vdd 0 pdna txa rstba sela cola pixel
xla   sela txa rstba vdd 0 row_load
xra   cola vdd 0 rows_load
xka   cola vbn vbnc 0 col_sink

* ---- (b) the slice -------------------------------------------------------------------
xdrvb sel_ib tx_ib rst_ib selb0 txb0 rstbb0 vdd 0 row_drv
xpb0 vdd 0 pdnb0 txb0 rstbb0 selb0 colb0 pixel
xrb0 colb0 vdd 0 rows_load
xkb0 colb0 vbn vbnc 0 col_sink
xpb1 vdd 0 pdnb1 txb1 rstbb1 selb1 colb1 pixel
xrb1 colb1 vdd 0 rows_load
xkb1 colb1 vbn vbnc 0 col_sink
xpb2 vdd 0 pdnb2 txb2 rstbb2 selb2 colb2 pixel
xrb2 colb2 vdd 0 rows_load
xkb2 colb2 vbn vbnc 0 col_sink
xpb3 vdd 0 pdnb3 txb3 rstbb3 selb3 colb3 pixel
xrb3 colb3 vdd 0 rows_load
xkb3 colb3 vbn vbnc 0 col_sink
xpb4 vdd 0 pdnb4 txb4 rstbb4 selb4 colb4 pixel
xrb4 colb4 vdd 0 rows_load
xkb4 colb4 vbn vbnc 0 col_sink
xpb5 vdd 0 pdnb5 txb5 rstbb5 selb5 colb5 pixel
xrb5 colb5 vdd 0 rows_load
xkb5 colb5 vbn vbnc 0 col_sink
xpb6 vdd 0 pdnb6 txb6 rstbb6 selb6 colb6 pixel
xrb6 colb6 vdd 0 rows_load
xkb6 colb6 vbn vbnc 0 col_sink
xpb7 vdd 0 pdnb7 txb7 rstbb7 selb7 colb7 pixel
xrb7 colb7 vdd 0 rows_load
xkb7 colb7 vbn vbnc 0 col_sink
xpb8 vdd 0 pdnb8 txb8 rstbb8 selb8 colb8 pixel
xrb8 colb8 vdd 0 rows_load
xkb8 colb8 vbn vbnc 0 col_sink
xpb9 vdd 0 pdnb9 txb9 rstbb9 selb9 colb9 pixel
xrb9 colb9 vdd 0 rows_load
xkb9 colb9 vbn vbnc 0 col_sink
xpb10 vdd 0 pdnb10 txb10 rstbb10 selb10 colb10 pixel
xrb10 colb10 vdd 0 rows_load
xkb10 colb10 vbn vbnc 0 col_sink
xpb11 vdd 0 pdnb11 txb11 rstbb11 selb11 colb11 pixel
xrb11 colb11 vdd 0 rows_load
xkb11 colb11 vbn vbnc 0 col_sink
xpb12 vdd 0 pdnb12 txb12 rstbb12 selb12 colb12 pixel
xrb12 colb12 vdd 0 rows_load
xkb12 colb12 vbn vbnc 0 col_sink
xpb13 vdd 0 pdnb13 txb13 rstbb13 selb13 colb13 pixel
xrb13 colb13 vdd 0 rows_load
xkb13 colb13 vbn vbnc 0 col_sink
xpb14 vdd 0 pdnb14 txb14 rstbb14 selb14 colb14 pixel
xrb14 colb14 vdd 0 rows_load
xkb14 colb14 vbn vbnc 0 col_sink
xpb15 vdd 0 pdnb15 txb15 rstbb15 selb15 colb15 pixel
xrb15 colb15 vdd 0 rows_load
xkb15 colb15 vbn vbnc 0 col_sink
rselb0 selb0 selb1 {rwire}
rtxb0  txb0  txb1  {rwire}
rrstb0 rstbb0 rstbb1 {rwire}
rselb1 selb1 selb2 {rwire}
rtxb1  txb1  txb2  {rwire}
rrstb1 rstbb1 rstbb2 {rwire}
rselb2 selb2 selb3 {rwire}
rtxb2  txb2  txb3  {rwire}
rrstb2 rstbb2 rstbb3 {rwire}
rselb3 selb3 selb4 {rwire}
rtxb3  txb3  txb4  {rwire}
rrstb3 rstbb3 rstbb4 {rwire}
rselb4 selb4 selb5 {rwire}
rtxb4  txb4  txb5  {rwire}
rrstb4 rstbb4 rstbb5 {rwire}
rselb5 selb5 selb6 {rwire}
rtxb5  txb5  txb6  {rwire}
rrstb5 rstbb5 rstbb6 {rwire}
rselb6 selb6 selb7 {rwire}
rtxb6  txb6  txb7  {rwire}
rrstb6 rstbb6 rstbb7 {rwire}
rselb7 selb7 selb8 {rwire}
rtxb7  txb7  txb8  {rwire}
rrstb7 rstbb7 rstbb8 {rwire}
rselb8 selb8 selb9 {rwire}
rtxb8  txb8  txb9  {rwire}
rrstb8 rstbb8 rstbb9 {rwire}
rselb9 selb9 selb10 {rwire}
rtxb9  txb9  txb10  {rwire}
rrstb9 rstbb9 rstbb10 {rwire}
rselb10 selb10 selb11 {rwire}
rtxb10  txb10  txb11  {rwire}
rrstb10 rstbb10 rstbb11 {rwire}
rselb11 selb11 selb12 {rwire}
rtxb11  txb11  txb12  {rwire}
rrstb11 rstbb11 rstbb12 {rwire}
rselb12 selb12 selb13 {rwire}
rtxb12  txb12  txb13  {rwire}
rrstb12 rstbb12 rstbb13 {rwire}
rselb13 selb13 selb14 {rwire}
rtxb13  txb13  txb14  {rwire}
rrstb13 rstbb13 rstbb14 {rwire}
rselb14 selb14 selb15 {rwire}
rtxb14  txb14  txb15  {rwire}
rrstb14 rstbb14 rstbb15 {rwire}
cselb0 selb0 0 {cwire}
ctxb0  txb0  0 {cwire}
crstb0 rstbb0 0 {cwire}
cselb1 selb1 0 {cwire}
ctxb1  txb1  0 {cwire}
crstb1 rstbb1 0 {cwire}
cselb2 selb2 0 {cwire}
ctxb2  txb2  0 {cwire}
crstb2 rstbb2 0 {cwire}
cselb3 selb3 0 {cwire}
ctxb3  txb3  0 {cwire}
crstb3 rstbb3 0 {cwire}
cselb4 selb4 0 {cwire}
ctxb4  txb4  0 {cwire}
crstb4 rstbb4 0 {cwire}
cselb5 selb5 0 {cwire}
ctxb5  txb5  0 {cwire}
crstb5 rstbb5 0 {cwire}
cselb6 selb6 0 {cwire}
ctxb6  txb6  0 {cwire}
crstb6 rstbb6 0 {cwire}
cselb7 selb7 0 {cwire}
ctxb7  txb7  0 {cwire}
crstb7 rstbb7 0 {cwire}
cselb8 selb8 0 {cwire}
ctxb8  txb8  0 {cwire}
crstb8 rstbb8 0 {cwire}
cselb9 selb9 0 {cwire}
ctxb9  txb9  0 {cwire}
crstb9 rstbb9 0 {cwire}
cselb10 selb10 0 {cwire}
ctxb10  txb10  0 {cwire}
crstb10 rstbb10 0 {cwire}
cselb11 selb11 0 {cwire}
ctxb11  txb11  0 {cwire}
crstb11 rstbb11 0 {cwire}
cselb12 selb12 0 {cwire}
ctxb12  txb12  0 {cwire}
crstb12 rstbb12 0 {cwire}
cselb13 selb13 0 {cwire}
ctxb13  txb13  0 {cwire}
crstb13 rstbb13 0 {cwire}
cselb14 selb14 0 {cwire}
ctxb14  txb14  0 {cwire}
crstb14 rstbb14 0 {cwire}
cselb15 selb15 0 {cwire}
ctxb15  txb15  0 {cwire}
crstb15 rstbb15 0 {cwire}

* the highest FD of the sixteen, a probe only
bfdb fdb_max 0 v=max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(xpb0.fd), v(xpb1.fd)), v(xpb2.fd)), v(xpb3.fd)), v(xpb4.fd)), v(xpb5.fd)), v(xpb6.fd)), v(xpb7.fd)), v(xpb8.fd)), v(xpb9.fd)), v(xpb10.fd)), v(xpb11.fd)), v(xpb12.fd)), v(xpb13.fd)), v(xpb14.fd)), v(xpb15.fd))

.save v(vdd) v(rst_ia) v(tx_ia) v(sel_ia) v(rst_ib) v(tx_ib) v(sel_ib) v(rstba) v(txa) v(sela) v(xpa.fd)
+ v(rstbb0) v(rstbb15) v(txb15) v(selb15) v(xpb0.fd) v(xpb15.fd) v(fdb_max) i(vfrep)

* ---- replica of the pixel's reset PMOS, for the working level -------------------------
* The pixel's device with its source at VDD and its drain 0.5 V below (FD after a
* full-scale transfer); only the control block sweeps vgrep.
vgrep grep 0 0
vfrep frep 0 {vdd-0.5}
xmrep frep grep vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
echo "gmin = 1e-16"
let nfail = 0

* The maximum step is set apart from the print step, or ngspice would cap it at 2 ns.
tran 0.2n 5.72u 0 2n
let vsup = v(vdd)[0]
let vh = 0.5*vsup
let vlo = 0.1*vsup
let vhi = 0.9*vsup

* ---- FD kick: the highest FD - VDD from the release of RST_B to TX ------------------
* The window opens as RST_I rises and closes as TX_I rises, before TX moves at the
* pixel (the buffers delay it); the slice takes the highest of its sixteen FDs.
let fdmax_na = -1
let fdmax_da = -1
let fdmax_nb = -1
let fdmax_db = -1
meas tran fdmax_na max v(xpa.fd) from=2.16u to=2.80u
meas tran fdmax_da max v(xpa.fd) from=4.68u to=4.80u
meas tran fdmax_nb max v(fdb_max) from=2.16u to=2.80u
meas tran fdmax_db max v(fdb_max) from=4.68u to=4.80u
let kick_norm_col_mv = 1000*(fdmax_na - vsup)
let kick_diff_col_mv = 1000*(fdmax_da - vsup)
let kick_norm_slice_mv = 1000*(fdmax_nb - vsup)
let kick_diff_slice_mv = 1000*(fdmax_db - vsup)
if fdmax_na < 0 | fdmax_da < 0 | fdmax_nb < 0 | fdmax_db < 0
  let nfail = nfail + 1
  echo "an FD maximum was not found"
end

* ---- RST_B as TX rises in the difference read, at the pixel and at the far pixel -----
let ttx_col = -1
let ttx_slice = -1
let rstb_tx_col = -1
let rstb_tx_slice = -1
meas tran ttx_col when v(txa)=$&vh rise=1 td=4.7u
meas tran ttx_slice when v(txb15)=$&vh rise=1 td=4.7u
meas tran rstb_tx_col find v(rstba) at=$&ttx_col
meas tran rstb_tx_slice find v(rstbb15) at=$&ttx_slice
* In the slice each pixel couples TX into RST_B (1.08 fF a pitch, extracted), which
* lifts RST_B as TX rises; row_load grounds that metal. RST_B as TX's driver input
* crosses half VDD, before TX moves, compares the two ramps alone.
let tin_col = -1
let tin_slice = -1
let rstb_pre_col = -1
let rstb_pre_slice = -1
meas tran tin_col when v(tx_ia)=$&vh rise=1 td=4.7u
meas tran tin_slice when v(tx_ib)=$&vh rise=1 td=4.7u
meas tran rstb_pre_col find v(rstba) at=$&tin_col
meas tran rstb_pre_slice find v(rstbb15) at=$&tin_slice
if ttx_col < 4.8u | ttx_slice < 4.8u | rstb_tx_col < 0 | rstb_tx_slice < 0
  let nfail = nfail + 1
  echo "TX's rise in the difference read was not found"
end
if tin_col < 4.8u | tin_slice < 4.8u | rstb_pre_col < 0 | rstb_pre_slice < 0
  let nfail = nfail + 1
  echo "TX's input edge in the difference read was not found"
end

* ---- edges at the far pixel (15), from the driver's input crossing half VDD -----------
* rise to 90 % and fall to 10 % of VDD; SEL at the start and end of the difference read,
* TX at its rise and fall there, RST_B at its fall
* Each edge has its own pair of times, set to -1 first, since a failed meas keeps
* the old value.
let nedge = 0
let t_in = -1*unitvec(5)
let t_out = -1*unitvec(5)
let ti = -1
let to = -1
meas tran ti when v(sel_ib)=$&vh rise=1 td=3.9u
meas tran to when v(selb15)=$&vhi rise=1 td=3.9u
let t_in[0] = ti
let t_out[0] = to
let ti = -1
let to = -1
meas tran ti when v(sel_ib)=$&vh fall=1 td=5.5u
meas tran to when v(selb15)=$&vlo fall=1 td=5.5u
let t_in[1] = ti
let t_out[1] = to
let ti = -1
let to = -1
meas tran ti when v(tx_ib)=$&vh rise=1 td=4.7u
meas tran to when v(txb15)=$&vhi rise=1 td=4.7u
let t_in[2] = ti
let t_out[2] = to
let ti = -1
let to = -1
meas tran ti when v(tx_ib)=$&vh fall=1 td=4.9u
meas tran to when v(txb15)=$&vlo fall=1 td=4.9u
let t_in[3] = ti
let t_out[3] = to
let ti = -1
let to = -1
meas tran ti when v(rst_ib)=$&vh fall=1 td=4.5u
meas tran to when v(rstbb15)=$&vlo fall=1 td=4.5u
let t_in[4] = ti
let t_out[4] = to
let edges_ns = 1e9*(t_out - t_in)
let k = 0
while k < 5
  if t_in[k] < 0 | t_out[k] <= t_in[k]
    let nedge = nedge + 1
  end
  let k = k + 1
end
if nedge > 0
  let nfail = nfail + 1
  echo "$&nedge edges at the far pixel were not found"
end
let sel_rise_ns = edges_ns[0]
let sel_fall_ns = edges_ns[1]
let tx_rise_ns = edges_ns[2]
let tx_fall_ns = edges_ns[3]
let rst_fall_ns = edges_ns[4]
let edge_ns = maximum(edges_ns)

* ---- working level: RST_B at which the pixel's reset PMOS carries 10 pA -------------
* 10 pA for the 0.48 us from TX to the end of S2 is 4.8 aC, 0.2 mV on C_FD (22 fF).
* The sweep makes a new plot, so the levels at TX go over as variables.
set tplot = $curplot
set rstb_col = $&rstb_tx_col
set rstb_slice = $&rstb_tx_slice
dc vgrep 0 2.6 0.005
let irep = abs(i(vfrep))
let v_work = -1
meas dc v_work when irep=10p cross=1
let i_tx_col = -1
let i_tx_slice = -1
meas dc i_tx_col find irep at=$rstb_col
meas dc i_tx_slice find irep at=$rstb_slice
set vw = $&v_work
set itc = $&i_tx_col
set its = $&i_tx_slice
setplot $tplot
let v_work = $vw
let i_tx_col_pa = 1e12*$itc
let i_tx_slice_pa = 1e12*$its
if v_work < 0 | i_tx_col_pa < 0 | i_tx_slice_pa < 0
  let nfail = nfail + 1
  echo "the working level was not found"
end

if nfail > 0
  echo "no figure, $&nfail measurements missing"
else
  let margin_col_mv = 1000*(rstb_tx_col - v_work)
  let margin_slice_mv = 1000*(rstb_tx_slice - v_work)
  let kick_col_mv = max(kick_norm_col_mv, kick_diff_col_mv)
  let kick_slice_mv = max(kick_norm_slice_mv, kick_diff_slice_mv)
  let kick_delta_mv = kick_slice_mv - kick_col_mv
  echo "v_work = $&v_work"
  echo "rstb_tx_col = $&rstb_tx_col"
  echo "rstb_tx_slice = $&rstb_tx_slice"
  let rstb_pre_delta_mv = 1000*(rstb_pre_slice - rstb_pre_col)
  echo "rstb_pre_col = $&rstb_pre_col"
  echo "rstb_pre_slice = $&rstb_pre_slice"
  echo "rstb_pre_delta_mv = $&rstb_pre_delta_mv"
  echo "margin_col_mv = $&margin_col_mv"
  echo "margin_slice_mv = $&margin_slice_mv"
  echo "i_tx_col_pa = $&i_tx_col_pa"
  echo "i_tx_slice_pa = $&i_tx_slice_pa"
  echo "kick_norm_col_mv = $&kick_norm_col_mv"
  echo "kick_diff_col_mv = $&kick_diff_col_mv"
  echo "kick_norm_slice_mv = $&kick_norm_slice_mv"
  echo "kick_diff_slice_mv = $&kick_diff_slice_mv"
  echo "kick_col_mv = $&kick_col_mv"
  echo "kick_slice_mv = $&kick_slice_mv"
  echo "kick_delta_mv = $&kick_delta_mv"
  echo "sel_rise_ns = $&sel_rise_ns"
  echo "sel_fall_ns = $&sel_fall_ns"
  echo "tx_rise_ns = $&tx_rise_ns"
  echo "tx_fall_ns = $&tx_fall_ns"
  echo "rst_fall_ns = $&rst_fall_ns"
  echo "edge_ns = $&edge_ns"
end
.endc
.end
