front_hold: floating-diffusion hold drift and junction currents
* =============================================================================
* front_hold.spice: FD drift over a 1 ms hold, per-device leakage
* =============================================================================
* Run at 70 C. FD starts at each level from an initial condition, with the
* row idle (RST_B high, TX and SEL low); the photodiode starts at 1.1 V.
* Junction currents come from an operating point with FD held by a source,
* read per device from its drain junction (ibd) and channel (id).
* Those are the pixel's own device figures, so the bench runs with
* --schematic: an extracted pixel renumbers its devices.
.option gmin=1e-16

.param dlevel=0.02
.param fdlevel={vdd-dlevel}
.param rhold=1e18

* supplies and idle row controls through 1 kOhm
vdd vdd 0 {vdd}
vrst rst_src 0 dc {vdd}
vtx tx_src 0 dc 0
vsel sel_src 0 dc 0
rrst rst_src rst_b 1k
rtx tx_src tx 1k
rsel sel_src sel 1k

* pixel; the column line is a 0.5 V stand-in through 10 kOhm (row not selected)
xpix vdd 0 pdn tx rst_b sel col pixel
vcol col_src 0 dc 0.5
rcol col_src col 10k

* FD and photodiode holding sources: open (1e18 Ohm) for the drift,
* 1 Ohm for the currents
vhold hold 0 dc {fdlevel} ac 1
rholdr hold xpix.fd {rhold}
vpdhold pdhold 0 dc 1.1
rpdhold pdhold pdn {rhold}

.ic v(xpix.fd)={fdlevel} v(pdn)=1.1
.save v(xpix.fd) v(pdn) i(vhold)

.control
set num_threads=1
echo "gmin = 1e-16"
foreach level 0.02 0.3 0.6
  alterparam dlevel = $level
  reset
  tran 1u 1m 0 10u
  meas tran fd0 find v(xpix.fd) at=1u
  meas tran fd1 find v(xpix.fd) at=1m
  let drift_mv = (fd1 - fd0)*1000
  echo "level -$level: hold_drift_mv = $&drift_mv fd_start = $&fd0"
end
.endc

* junction currents at each held level
.control
alterparam rhold = 1
foreach level 0.02 0.3 0.6
  alterparam dlevel = $level
  reset
  op
  let fa_total = -i(vhold)*1e15
  let pd_v = v(pdn)
  let i_tx_chan = @m.xpix.xmtx.msky130_fd_pr__nfet_01v8[id]
  let i_tx_junc = @m.xpix.xmtx.msky130_fd_pr__nfet_01v8[ibd]
  let i_rst_chan = @m.xpix.xmrst.msky130_fd_pr__pfet_01v8[id]
  let i_rst_junc = @m.xpix.xmrst.msky130_fd_pr__pfet_01v8[ibd]
  let fa_tx_chan = i_tx_chan*1e15
  let fa_tx_junc = i_tx_junc*1e15
  let fa_rst_chan = i_rst_chan*1e15
  let fa_rst_junc = i_rst_junc*1e15
  echo "level -$level: total_fa = $&fa_total pd_v = $&pd_v"
  echo "level -$level: tx_chan_fa = $&fa_tx_chan tx_junc_fa = $&fa_tx_junc rst_chan_fa = $&fa_rst_chan rst_junc_fa = $&fa_rst_junc"
  ac lin 1 1meg 1meg
  let cfd = -imag(i(vhold))/(2*3.14159265*1e6)
  let cfd_ff = cfd*1e15
  echo "level -$level: cfd_ff = $&cfd_ff"
end
.endc
.end
