* chain_sh: sample-and-hold buffer slope and load headroom
* ==============================================================================
* chain_sh.spice: S/H buffer slope and load headroom over COL
* ==============================================================================
* The top margin reads the loads' own vdsat, so the bench runs with
* --schematic: an extracted S/H renumbers its devices.

* COL at reset, per supply: 0.62 V at 1.62 V, about 1.0 V at 1.98 V
.param col_rst = {0.62 + 1.06*(vdd - 1.62)}
.option gmin=1e-16

* ---- supplies and bias -------------------------------------------------------
vdd     vdd     0       {vdd}
vss     vss     0       0
vrst    rstref  vss     {col_rst}

* VBP from a diode-connected unit, 2 uA
ibp     vbp     vss     2u
xmbp    vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- column source, both switches tracking -----------------------------------
vcol    colsrc  vss     0.5
rcol    colsrc  col     10k
* COL wire estimate
ccolw   col     vss     0.3p
vs1     s1      vss     {vdd}
vs2     s2      vss     {vdd}
vpd     pd      vss     0

xdut col s1 s2 out1 out2 vbp pd vdd vss sh

* Next stage: Cs of the differencing stage
cload1  out1    vss     0.4p
cload2  out2    vss     0.4p

.control
set num_threads=1
echo "gmin = 1e-16"
save v(colsrc) v(col) v(out1) v(out2) v(vdd) v(rstref)
+ @m.xdut.xmld1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmld2.msky130_fd_pr__pfet_01v8[vdsat]
dc vcol 0.2 1.3 0.005

* Range: 0.25 V to COL at reset + 50 mV
let crst = v(rstref)[0]
let chi = crst + 0.05
let inr = (v(colsrc) ge 0.25) * (v(colsrc) le chi)
let npts = mean(inr)*length(inr)

* Local slopes and their spread
let sl1 = deriv(v(out1))
let sl2 = deriv(v(out2))
let s1max = vecmax(sl1*inr)
let s1min = vecmin(sl1*inr + (1 - inr)*10)
let s2max = vecmax(sl2*inr)
let s2min = vecmin(sl2*inr + (1 - inr)*10)
let s1avg = mean(sl1*inr)/mean(inr)
let s2avg = mean(sl2*inr)/mean(inr)

* Load headroom at COL reset and at the top of the range
let vsdld1 = v(vdd) - v(out1)
let vsdld2 = v(vdd) - v(out2)
let vdsld1 = abs(@m.xdut.xmld1.msky130_fd_pr__pfet_01v8[vdsat])
let vdsld2 = abs(@m.xdut.xmld2.msky130_fd_pr__pfet_01v8[vdsat])
let marg1 = vsdld1 - vdsld1
let marg2 = vsdld2 - vdsld2
let vsg1 = v(out1) - v(col)

let ok = 1
let m_vsd_rst = -999
let m_vdsat_rst = -999
let m_marg_rst = -999
let m_marg_hi = -999
let m_vsg_lo = -999
let m_vsg_rst = -999
let m_vsd_lo = -999
meas dc m_vsd_rst find vsdld1 at=$&crst
meas dc m_vdsat_rst find vdsld1 at=$&crst
meas dc m_marg_rst find marg1 at=$&crst
meas dc m_marg_hi find marg1 at=$&chi
meas dc m_vsg_lo find vsg1 at=0.25
meas dc m_vsg_rst find vsg1 at=$&crst
meas dc m_vsd_lo find vsdld1 at=0.25
if m_vsd_rst = -999
  let ok = 0
end
if m_vdsat_rst = -999
  let ok = 0
end
if m_marg_rst = -999
  let ok = 0
end
if m_marg_hi = -999
  let ok = 0
end
if m_vsg_lo = -999
  let ok = 0
end
if m_vsg_rst = -999
  let ok = 0
end
if m_vsd_lo = -999
  let ok = 0
end
if npts < 20
  let ok = 0
end

if ok = 1
  let col_rst_v = crst
  let gain1 = s1avg
  let gain2 = s2avg
  let slope_dev1_pct = 100*(s1max - s1min)/s1avg
  let slope_dev2_pct = 100*(s2max - s2min)/s2avg
  let load_vsd_lo = m_vsd_lo
  let load_vsd_rst = m_vsd_rst
  let load_vdsat_rst = m_vdsat_rst
  let top_margin_mv = 1000*m_marg_rst
  let top_margin_hi_mv = 1000*m_marg_hi
  let vsg_lo = m_vsg_lo
  let vsg_rst = m_vsg_rst
  let worst_margin_mv = 1000*vecmin(marg1*inr + (1 - inr)*10)
  print col_rst_v gain1 gain2 slope_dev1_pct slope_dev2_pct
  print load_vsd_lo load_vsd_rst load_vdsat_rst top_margin_mv top_margin_hi_mv
  print vsg_lo vsg_rst
else
  echo "chain_sh: a measure failed, no figures"
end
.endc

.end
