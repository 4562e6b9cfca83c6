front_read: wake, reset and transfer of one pixel on the column line
* =============================================================================
* front_read.spice: normal read of one pixel, dark and lit
* =============================================================================
.option gmin=1e-16

* frame compression
* The flush ends at 0.35 us and the read's transfer at 2.96 us, so light
* integrates for 2.61 us; iph1ms is the current that gives the same charge
* in a 1 ms frame, and the bench scales it by 1 ms / 2.61 us.
.param iph1ms=0
.param tint=2.61u
.param iph={iph1ms*1m/tint}

* supplies and reference
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias dc 2u

* controls: 1 ns edges through 1 kOhm
* flush 0.10-0.40 us (TX 0.15-0.35 us), wake at 2.00 us, PD again at 3.68 us
vpd pd_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 3.68u 0 3.681u {vdd})
vsel sel_src 0 pwl(0 0 2u 0 2.001u {vdd} 3.68u {vdd} 3.681u 0)
vrst rst_src 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 0.4u 0 0.401u {vdd}
+ 2.04u {vdd} 2.041u 0 2.16u 0 2.161u {vdd})
vtx tx_src 0 pwl(0 0 0.15u 0 0.151u {vdd} 0.35u {vdd} 0.351u 0
+ 2.8u 0 2.801u {vdd} 2.96u {vdd} 2.961u 0)
rpd pd_src pd 1k
rsel sel_src sel_i 1k
rrst rst_src rst_i 1k
rtx tx_src tx_i 1k

* column
xbias ibias pd vbn vbnc vbp vbpc vddb 0 col_bias
xdrv sel_i tx_i rst_i sel tx rst_b vdd 0 row_drv
xpix vdd 0 pdn tx rst_b sel col pixel
* the slice's other fifteen pixels and their row-line metal, as in the column
xrowl sel tx rst_b vdd 0 row_load
* The light starts as the flush ends: lit through the flush, the compressed
* current forward-biases the photodiode and ngspice stops at TX's edge.
ilight pdn 0 pwl(0 0 0.35u 0 0.351u {iph})
xrows col vdd 0 rows_load
vsink col col_m dc 0
xsink col_m vbn vbnc 0 col_sink

* loads
* S/H stand-in: the two TG inputs and their share of C1/C2 while tracking
csh col 0 50f
* Row lines carry row_load's wire estimate of fifteen pitches, as in the
* column; the drawn pixel brings its own pitch.
* bias loads: sh and ota estimate
* 16 PMOS units, 8 PMOS cascodes, 8 NMOS units, 4 NMOS cascodes
xlp dlp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=16
xlpc dlpc vbpc dlp vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8
vlp dlpc 0 dc 0.9
xln dln vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xlnc dlnc vbnc dln 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
vln dlnc 0 dc 0.9

.save v(col) v(xpix.fd) v(pdn) v(rst_b) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vdd) i(vsink) i(vdd) i(vddb)

.control
set num_threads=1
echo "gmin = 1e-16"
let nfail = 0

foreach light 0 6p 9p 12p
  alterparam iph1ms = $light
  reset
  tran 0.5n 4u

  * levels
  meas tran col_rst find v(col) at=2.6u
  meas tran col_sig find v(col) at=3.28u
  meas tran fd_rst find v(xpix.fd) at=2.21u
  meas tran fd_set find v(xpix.fd) at=2.6u
  meas tran pd_end find v(pdn) at=3.28u
  let swing_mv = (col_rst - col_sig)*1000
  * reset kick 50 ns after RST_I rises, and once settled (the S1 sampling time)
  let kick_mv = (fd_rst - v(vdd)[0])*1000
  let kick_settled_mv = (fd_set - v(vdd)[0])*1000

  * RST_B ramp, 10-90 %
  meas tran trst10 when v(rst_b)=0.1*v(vdd)[0] rise=2
  meas tran trst90 when v(rst_b)=0.9*v(vdd)[0] rise=2
  let ramp_ns = (trst90 - trst10)*1e9

  * COL settling to 1 mV: from wake, and from the end of the transfer
  let erst = abs(v(col) - col_rst)
  meas tran tsr when erst=1m fall=last from=2u to=2.6u
  let esig = abs(v(col) - col_sig)
  meas tran tss when esig=1m fall=last from=2.96u to=3.28u
  let settle_rst_us = (tsr - 2u)*1e6
  let settle_sig_ns = (tss - 2.961u)*1e9

  * bias settling to 1 mV after wake
  meas tran vbp_fin find v(vbp) at=3.6u
  meas tran vbn_fin find v(vbn) at=3.6u
  let ebp = abs(v(vbp) - vbp_fin)
  let ebn = abs(v(vbn) - vbn_fin)
  meas tran tbp when ebp=1m fall=last from=2u to=3.6u
  meas tran tbn when ebn=1m fall=last from=2u to=3.6u
  let vbp_settle_us = (tbp - 2u)*1e6
  let vbn_settle_us = (tbn - 2u)*1e6

  * currents
  meas tran isink avg i(vsink) from=2.5u to=2.6u
  meas tran idd_act avg i(vdd) from=2.0u to=3.68u
  meas tran iddb_act avg i(vddb) from=2.0u to=3.68u

  echo "light $light: col_rst = $&col_rst col_sig = $&col_sig swing_mv = $&swing_mv"
  echo "light $light: kick_mv = $&kick_mv kick_settled_mv = $&kick_settled_mv ramp_ns = $&ramp_ns pd_end = $&pd_end"
  echo "light $light: settle_rst_us = $&settle_rst_us settle_sig_ns = $&settle_sig_ns"
  echo "light $light: vbp_settle_us = $&vbp_settle_us vbn_settle_us = $&vbn_settle_us isink = $&isink"
end
.endc
.end
