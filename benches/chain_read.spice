* chain_read: S/H and differencing stage, normal and difference reads
* ==============================================================================
* chain_read.spice: four row reads through sh and sc_diff
* ==============================================================================
* Rows every 2 us: two normal reads (swing 100 and 250 mV), then two difference
* reads (old minus new +100 and -100 mV). COL comes from a 10 kOhm source.

.include ../spice/sc_diff.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* COL at reset, per supply: 0.62 V at 1.62 V, about 1.0 V at 1.98 V
.param col_rst = {0.62 + 1.06*(vdd - 1.62)}
.param vcm = 0.6
.param vref_cds = 0.45
.param vref_dif = 0.8
* 2 x buffer gain at tt
.param g_chain = 1.967
.param tr = 2n
.option gmin=1e-16

* ---- supplies, references, bias ---------------------------------------------
vdd     vdd     0       {vdd}
vss     vss     0       0
vvcm    vcm     vss     {vcm}
vvrc    vrefc   vss     {vref_cds}
vvrd    vrefd   vss     {vref_dif}
vrst    rstref  vss     {col_rst}
vgch    gch     vss     {g_chain}

* Diode-connected units from 2 uA. Cascode gates: a cascode-geometry diode on
* Vdsat + 0.1 V of the unit (0.23 V NMOS, 0.2 V PMOS), as a wide-swing bias gives.
ibn     vdd     vbn     2u
xmbn    vbn vbn vss vss   sky130_fd_pr__nfet_01v8 L=2   W=2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibnc    vdd     vbnc    2u
xmbnc   vbnc vbnc sn vss  sky130_fd_pr__nfet_01v8 L=0.5 W=2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsn     sn      vss     0.23
ibp     vbp     vss     2u
xmbp    vbp vbp vdd vdd   sky130_fd_pr__pfet_01v8 L=2   W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
ibpc    vbpc    vss     2u
xmbpc   vbpc vbpc sp vdd  sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
vsp     vdd     sp      0.2

* ---- column source ---------------------------------------------------------------
* row 0: normal, reset to reset - 100 mV
* row 1: normal, reset to reset - 250 mV
* row 2: difference, old reset - 150 mV, new reset - 50 mV (old - new = -100 mV)
* row 3: difference, old reset - 50 mV, new reset - 150 mV (old - new = +100 mV)
vcol    colsrc  vss     pwl(
+ 0      {col_rst}        0.80u  {col_rst}        0.85u  {col_rst-0.10}
+ 1.90u  {col_rst-0.10}   1.95u  {col_rst}
+ 2.80u  {col_rst}        2.85u  {col_rst-0.25}
+ 3.90u  {col_rst-0.25}   3.95u  {col_rst-0.15}
+ 4.62u  {col_rst-0.15}   4.67u  {col_rst}
+ 4.80u  {col_rst}        4.85u  {col_rst-0.05}
+ 5.90u  {col_rst-0.05}   5.95u  {col_rst-0.05}
+ 6.62u  {col_rst-0.05}   6.67u  {col_rst}
+ 6.80u  {col_rst}        6.85u  {col_rst-0.15}
+ )
rcol    colsrc  col     10k
* COL wire estimate
ccolw   col     vss     0.3p

* ---- controls: sequencer timing, 2 ns edges through 1 kOhm -------------------------
vs1     s1_d    vss     pulse(0 {vdd} {0.20u-tr/2} {tr} {tr} {0.40u-tr} 2u)
vs2     s2_d    vss     pulse(0 {vdd} {0.96u-tr/2} {tr} {tr} {0.32u-tr} 2u)
vaz     az_d    vss     pulse(0 {vdd} {0.30u-tr/2} {tr} {tr} {0.98u-tr} 2u)
vamp    amp_d   vss     pulse(0 {vdd} {1.30u-tr/2} {tr} {tr} {0.36u-tr} 2u)
vmode   mode_d  vss     pwl(0 0 {4.1u-tr/2} 0 {4.1u+tr/2} {vdd})
* PD for the first 0.1 us sets the summing-node hold latch, which would
* otherwise start undecided
vpd     pd_d    vss     pwl(0 {vdd} 0.1u {vdd} {0.1u+tr} 0)
rs1     s1_d    s1      1k
rs2     s2_d    s2      1k
raz     az_d    az      1k
ramp    amp_d   amp     1k
rmode   mode_d  mode    1k
rpd     pd_d    pd      1k

* ---- device under test --------------------------------------------------------------
xsh     col s1 s2 out1 out2 vbp pd vdd vss sh
xdiff   out1 out2 az amp mode vcm vrefc vrefd vout pd vbn vbnc vbp vbpc vdd vss sc_diff

* window comparator inputs (two StrongARM gates) and VOUT wire estimate
cwin    vout    vss     20f
cwire   vout    vss     30f

.control
set num_threads=1
echo "gmin = 1e-16"
save v(vout) v(col) v(out1) v(out2) v(rstref) v(colsrc) v(az) v(amp) v(vrefc) v(vrefd) v(gch)
tran 1n 8u

let crst = v(rstref)[0]
let vrc = v(vrefc)[0]
let vrd = v(vrefd)[0]
let gch = v(gch)[0]
let ok = 1
let m_n1 = -999
let m_n2 = -999
let m_d1 = -999
let m_d2 = -999
let m_n1e = -999
let m_n2e = -999
meas tran m_n1 find v(vout) at=1.64u
meas tran m_n2 find v(vout) at=3.64u
meas tran m_d1 find v(vout) at=5.64u
meas tran m_d2 find v(vout) at=7.64u
meas tran m_n1e find v(vout) at=1.50u
meas tran m_n2e find v(vout) at=3.50u
if m_n1 = -999
  let ok = 0
end
if m_n2 = -999
  let ok = 0
end
if m_d1 = -999
  let ok = 0
end
if m_d2 = -999
  let ok = 0
end
if m_n1e = -999
  let ok = 0
end
if m_n2e = -999
  let ok = 0
end

if ok = 1
  let vout_n100 = m_n1
  let vout_n250 = m_n2
  let vout_dm100 = m_d1
  let vout_dp100 = m_d2
  let err_n100_mv = 1000*(m_n1 - (vrc + gch*0.10))
  let err_n250_mv = 1000*(m_n2 - (vrc + gch*0.25))
  let err_dm100_mv = 1000*(m_d1 - (vrd - gch*0.10))
  let err_dp100_mv = 1000*(m_d2 - (vrd + gch*0.10))
  let g_chain_cds = (m_n2 - m_n1)/0.15
  let g_chain_dif = (m_d2 - m_d1)/0.20
  let settle_n100_uv = 1e6*(m_n1 - m_n1e)
  let settle_n250_uv = 1e6*(m_n2 - m_n2e)
  print vout_n100 vout_n250 vout_dm100 vout_dp100
  print err_n100_mv err_n250_mv err_dm100_mv err_dp100_mv
  print g_chain_cds g_chain_dif settle_n100_uv settle_n250_uv
else
  echo "chain_read: a measure failed, no figures"
end
.endc

.end
