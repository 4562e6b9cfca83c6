model_gain: floating-diffusion leakage against level and temperature, and hold drift
* =============================================================================
* fd_leak.spice: FD leakage held at three levels and three temperatures
* =============================================================================
* The row is idle (RST_B high, TX and SEL low) and the photodiode is held at
* 1.1 V. The leakage is the current of the source that holds FD, at 0, 27 and
* 70 C, and C_FD comes from the same source at 1 MHz. Here gmin is 1e-22 S,
* because at 1e-16 S gmin alone carries 0.16 fA, more than the junctions
* at 0 C.
.option gmin=1e-22 abstol=1e-18

.param dlevel=0.02
.param fdlevel={vdd-dlevel}

* ---- reference at the FD level ----------------------------------------------------
* Ground is FD itself and every other node is set against it, so the fA that
* the holding source carries is not lost under the node voltages' rounding
* (at 1.5 V a double resolves about 2 aA there, the junctions' size at 0 C).
vss vss 0 dc {-fdlevel}
vhold xpix.fd 0 dc 0 ac 1

* ---- supply and idle row controls through 1 kOhm ----------------------------------
vdd vdd vss {vdd}
vrst rst_src vss dc {vdd}
vtx tx_src vss dc 0
vsel sel_src vss dc 0
rrst rst_src rst_b 1k
rtx tx_src tx 1k
rsel sel_src sel 1k

* ---- pixel; the column line is a 0.5 V stand-in through 10 kOhm -------------------
xpix vdd vss pdn tx rst_b sel col pixel
vcol col_src vss dc 0.5
rcol col_src col 10k

* ---- photodiode held at 1.1 V -----------------------------------------------------------
vpdhold pdn vss dc 1.1

.save v(vss) v(pdn) i(vhold)

.control
set num_threads=1
echo "gmin = 1e-22"

* ---- leakage: FD held, three levels at three temperatures ----------------------------
* A reset reads the deck's own temperature again, so the option follows it.
foreach celsius 0 27 70
  foreach level 0.02 0.3 0.6
    alterparam dlevel = $level
    reset
    option temp=$celsius
    op
    let held = -v(vss)
    let leak = i(vhold)
    echo "leak_point $celsius $&held $&leak"
  end
end

* ---- C_FD at 70 C, FD at each level below VDD ------------------------------------------------------
foreach level 0.02 0.3 0.6
  alterparam dlevel = $level
  reset
  option temp=70
  ac lin 1 1meg 1meg
  let cfd = -imag(i(vhold))/(2*pi*1e6)
  echo "cfd_point $level $&cfd"
end

.endc
.end
