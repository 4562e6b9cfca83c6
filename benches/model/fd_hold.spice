model_gain: floating-diffusion drift over a 1 ms hold at 70 C
* =============================================================================
* fd_hold.spice: FD floating from an initial condition, three levels
* =============================================================================
* The row is idle (RST_B high, TX and SEL low) and the photodiode starts at
* 1.1 V. The drift is compared with the droop of the leakage fit, which holds
* the photodiode at 1.1 V, so each level runs twice: with the photodiode held
* there, and floating, when its dark current pulls FD down through their
* coupling capacitance.
.option gmin=1e-16

.param dlevel=0.02
.param fdlevel={vdd-dlevel}
.param rpd=1

* ---- supply and idle row controls through 1 kOhm ----------------------------------
vdd vdd 0 {vdd}
vrst rst_src 0 dc {vdd}
vtx tx_src 0 dc 0
vsel sel_src 0 dc 0
rrst rst_src rst_b 1k
rtx tx_src tx 1k
rsel sel_src sel 1k

* ---- pixel; the column line is a 0.5 V stand-in through 10 kOhm -------------------
xpix vdd 0 pdn tx rst_b sel col pixel
vpdhold pdhold 0 dc 1.1
rpdhold pdhold pdn {rpd}
vcol col_src 0 dc 0.5
rcol col_src col 10k

.ic v(xpix.fd)={fdlevel} v(pdn)=1.1
.save v(xpix.fd) v(pdn)

.control
set num_threads=1
echo "gmin = 1e-16"
* A reset reads the deck's own temperature again, so the option follows it.
foreach pdopen 1 1e18
alterparam rpd = $pdopen
foreach level 0.02 0.3 0.6
  alterparam dlevel = $level
  reset
  option temp=70
  tran 1u 1m 0 10u
  let fd0 = -1
  let fd1 = -1
  meas tran fd0 find v(xpix.fd) at=0
  meas tran fd1 find v(xpix.fd) at=1m
  if fd0 < 0 | fd1 < 0
    echo "hold_point broken"
  else
    let drift_mv = 1000*(fd1 - fd0)
    echo "hold_point $pdopen $level $&fd0 $&drift_mv"
  end
end
end
.endc
.end
