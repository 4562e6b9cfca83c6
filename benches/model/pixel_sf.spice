model_gain: pixel follower transfer FD to COL and C_FD of the selected row
* =============================================================================
* pixel_sf.spice: pixel follower from a swept FD, row selected
* =============================================================================
* The drawn pixel drives the column line with the sink and the off rows on
* it. FD is swept from 30 mV above VDD to 0.6 V below; C_FD of the selected
* row (its SF gate bootstrapped) comes from the holding source at 1 MHz.
.option gmin=1e-16

.param fdlevel={vdd-0.2}

* ---- supply and bias ----------------------------------------------------------------
vdd   vdd 0 {vdd}
ibias vdd ibias dc 2u
vpd   pd  0 0
xbias ibias pd vbn vbnc vbp vbpc vdd 0 col_bias

* ---- selected row, FD held ------------------------------------------------------------
vsel  sel_src 0 {vdd}
vrst  rst_src 0 {vdd}
vtx   tx_src  0 0
rsel  sel_src sel   1k
rrst  rst_src rst_b 1k
rtx   tx_src  tx    1k
xpix  vdd 0 pdn tx rst_b sel col pixel
vpdn  pdn 0 {vdd}
vfd   xpix.fd 0 dc {fdlevel} ac 1

* ---- column line -------------------------------------------------------------------------
xrows col vdd 0 rows_load
xsink col vbn vbnc 0 col_sink

.control
set num_threads=1
echo "gmin = 1e-16"
op
let vsup = v(vdd)
let vtop = vsup + 0.03
let vlow = vsup - 0.6
dc vfd $&vlow $&vtop 0.01
let npoint = length(v(col))
let k = 0
while k < npoint
  let fd_k = v(xpix.fd)[k]
  let col_k = v(col)[k]
  echo "sf_point $&fd_k $&col_k"
  let k = k + 1
end
ac lin 1 1meg 1meg
let cfd = -imag(i(vfd))/(2*pi*1e6)
echo "cfd_selected_point $&cfd"
.endc
.end
