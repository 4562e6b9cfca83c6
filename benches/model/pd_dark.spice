model_gain: photodiode dark current against level and temperature, C_PD and its coupling into FD
* =============================================================================
* pd_dark.spice: photodiode held at three levels and three temperatures
* =============================================================================
* The row is idle (RST_B high, TX and SEL low) and FD is held 0.3 V below
* VDD. The dark current is the current of the source that holds the
* photodiode, at 0, 27 and 70 C. C_PD and the PDN-FD coupling come from the
* same source at 1 MHz, the coupling as the current it drives into the held FD.
.option gmin=1e-22 abstol=1e-18

.param pdlevel=1.1
.param fdlevel={vdd-0.3}

* ---- reference at the photodiode level ------------------------------------------------
* Ground is PDN itself, as in fd_leak, so the fA that the holding source
* carries at 0 C is not lost under the node voltages' rounding.
vss vss 0 dc {-pdlevel}
vhold pdn 0 dc 0 ac 1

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

* ---- FD held ---------------------------------------------------------------------------
vfd xpix.fd vss dc {fdlevel}

.save v(vss) i(vhold) i(vfd)

.control
set num_threads=1
echo "gmin = 1e-22"

* ---- dark current: photodiode held, three levels at three temperatures -------------------
* A reset reads the deck's own temperature again, so the option follows it.
foreach celsius 0 27 70
  foreach level 1.1 0.7 0.3
    alterparam pdlevel = $level
    reset
    option temp=$celsius
    op
    let held = -v(vss)
    let dark = i(vhold)
    echo "dark_point $celsius $&held $&dark"
  end
end

* ---- C_PD and the PDN-FD coupling at 70 C, photodiode at 1.1 V ---------------------------
alterparam pdlevel = 1.1
reset
option temp=70
ac lin 1 1meg 1meg
let cpd = -imag(i(vhold))/(2*pi*1e6)
let cpd_fd = abs(imag(i(vfd)))/(2*pi*1e6)
echo "cpd_point $&cpd $&cpd_fd"
.endc
.end
