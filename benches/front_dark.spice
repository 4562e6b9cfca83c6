front_dark: photodiode dark discharge with the transfer gate off
* =============================================================================
* front_dark.spice: photodiode dark signal over 1 ms and 10 ms
* =============================================================================
* Run at 70 C. A flush (RST_B low, TX high) sets the photodiode's reset
* level; then TX stays off and the row idles for 10 ms in the dark. The
* photodiode is the pixel's own junction, so TX's junction and channel load
* it as well.
.option gmin=1e-16

vdd vdd 0 {vdd}
vrst rst_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 1.4u 0 1.401u {vdd})
vtx tx_src 0 pwl(0 0 1.1u 0 1.101u {vdd} 1.3u {vdd} 1.301u 0)
vsel sel_src 0 dc 0
rrst rst_src rst_b 1k
rtx tx_src tx 1k
rsel sel_src sel 1k

xpix vdd 0 pdn tx rst_b sel col pixel
vcol col_src 0 dc 0.5
rcol col_src col 10k

.save v(pdn) v(xpix.fd)

.control
set num_threads=1
echo "gmin = 1e-16"
tran 10n 10.01m 0 20u
meas tran pd_reset find v(pdn) at=1.5u
meas tran pd_1ms find v(pdn) at=1.0013m
meas tran pd_10ms find v(pdn) at=10.0013m
meas tran fd_10ms find v(xpix.fd) at=10.0013m
let dark_1ms_mv = (pd_reset - pd_1ms)*1000
let dark_10ms_mv = (pd_reset - pd_10ms)*1000
echo "dark_1ms_mv = $&dark_1ms_mv"
echo "dark_10ms_mv = $&dark_10ms_mv"
.endc
.end
