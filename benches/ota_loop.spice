* ota_loop: OTA loop gain in the autozero and amplify configurations
* ==============================================================================
* ota_loop.spice: phase margin of both OTA feedback loops
* ==============================================================================
* The loop is broken at the OTA output by Middlebrook's double injection: one
* copy takes a series voltage, an equal copy a shunt current, and the two
* ratios combine into the loop gain with both sides' loading kept. The
* networks are those of spice/sc_diff.spice with its switches held.

.param vcm = 0.6
.param vref = 0.8
.param vcolbias = 0.6
.option gmin=1e-16

* ---- bias: diode-connected units from 2 uA ------------------------------------
* Cascode gates: a cascode-geometry diode on Vdsat + 0.1 V of the unit (0.23 V
* NMOS, 0.2 V PMOS), the value a wide-swing bias gives.
.subckt loopbias vbn vbnc vbp vbpc vdd vss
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
.ends loopbias

* ---- one copy of the stage; az = VDD for autozero, VSS for amplify -------------
* ota output on A, VOUT net on B
.subckt loopcfg A B VCM VREF COLS AZ AZN AMP AMPN VDD VSS
xbias   vbn vbnc vbp vbpc VDD VSS loopbias

* S/H buffers driving OUT1 and OUT2, tracking a 10 kOhm column
rcol    COLS    col     10k
xsh     col VDD VDD out1 out2 vbp VSS VDD VSS sh

* switches, as held in each phase
xtdif   VREF    vrefs   VDD    VSS    VDD VSS tgate
xsin1a  out1    csb     AZ     AZN    VDD VSS tgate
xsin1b  out1    csb     AZ     AZN    VDD VSS tgate
xsref   vrefs   cfb     AZ     AZN    VDD VSS tgate
xsfbz   B       inn     AZ     AZN    VDD VSS tgate
xsin2a  out2    csb     AMP    AMPN   VDD VSS tgate
xsin2b  out2    csb     AMP    AMPN   VDD VSS tgate
xsfbaa  B       cfb     AMP    AMPN   VDD VSS tgate
xsfbab  B       cfb     AMP    AMPN   VDD VSS tgate
xshold  inn     VCM     VSS    VDD    VDD VSS tgate

xcs1    inn     csb     sky130_fd_pr__cap_mim_m3_1 W=10 L=25 MF=1
xcs2    inn     csb     sky130_fd_pr__cap_mim_m3_1 W=10 L=25 MF=1
xcf1    inn     cfb     sky130_fd_pr__cap_mim_m3_1 W=10 L=25 MF=1

* DC path for the summing node in amplify (pole near 30 Hz)
rdc     B       inn     1e10

xota    VCM inn A vbn vbnc vbp vbpc VSS VDD VSS ota

* output load capacitor of sc_diff
xcl     B       VSS     sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

* window comparator inputs (two sampled StrongARMs: hold caps and switches,
* about 0.3 pF, estimate) and VOUT wire estimate
cwin    B       VSS     300f
cwire   B       VSS     30f
.ends loopcfg

* ---- supplies and references --------------------------------------------------
vdd     vdd     0       {vdd}
vss     vss     0       0
vvcm    vcm     vss     {vcm}
vvref   vref    vss     {vref}
vcols   cols    vss     {vcolbias}

* autozero: voltage and current injection copies
xaz1    az_a1 az_b1 vcm vref cols vdd vss vss vdd vdd vss loopcfg
viaz1   az_b1   az_a1   dc 0 ac 1
xaz2    az_a2 az_b2 vcm vref cols vdd vss vss vdd vdd vss loopcfg
viaz2   az_b2   az_a2   dc 0 ac 0
iiaz2   0       az_a2   dc 0 ac 1

* amplify: voltage and current injection copies
xam1    am_a1 am_b1 vcm vref cols vss vdd vdd vss vdd vss loopcfg
viam1   am_b1   am_a1   dc 0 ac 1
xam2    am_a2 am_b2 vcm vref cols vss vdd vdd vss vdd vss loopcfg
viam2   am_b2   am_a2   dc 0 ac 0
iiam2   0       am_a2   dc 0 ac 1

.control
set num_threads=1
echo "gmin = 1e-16"
op
let vout_az_dc = v(az_b1)
let vout_amp_dc = v(am_b1)
print vout_az_dc vout_amp_dc

ac dec 40 1k 10g

* Middlebrook: T = (Tv*Ti - 1)/(Tv + Ti + 2)
let tvz = -v(az_a1)/v(az_b1)
let ifz = -i(viaz2)
let tiz = (1 - ifz)/ifz
let tz = (tvz*tiz - 1)/(tvz + tiz + 2)
let tvm = -v(am_a1)/v(am_b1)
let ifm = -i(viam2)
let tim = (1 - ifm)/ifm
let tm = (tvm*tim - 1)/(tvm + tim + 2)

let magz = db(tz)
let phz = 180/pi*cph(tz)
let magm = db(tm)
let phm = 180/pi*cph(tm)

let ok = 1
let m_ugf_az = -1
let m_ph_az = -999
let m_ugf_amp = -1
let m_ph_amp = -999
meas ac m_ugf_az when magz=0 fall=1
meas ac m_ugf_amp when magm=0 fall=1
if m_ugf_az = -1
  let ok = 0
else
  meas ac m_ph_az find phz at=$&m_ugf_az
end
if m_ugf_amp = -1
  let ok = 0
else
  meas ac m_ph_amp find phm at=$&m_ugf_amp
end
if m_ph_az = -999
  let ok = 0
end
if m_ph_amp = -999
  let ok = 0
end

* Loop gain must start positive and real: negative feedback at low frequency
let ph0z = phz[0]
let ph0m = phm[0]
if abs(ph0z) > 20
  let ok = 0
end
if abs(ph0m) > 20
  let ok = 0
end

if ok = 1
  let ugf_az_mhz = m_ugf_az/1e6
  let pm_az_deg = 180 + m_ph_az
  let ugf_amp_mhz = m_ugf_amp/1e6
  let pm_amp_deg = 180 + m_ph_amp
  let loop_az_db = magz[0]
  let loop_amp_db = magm[0]
  let pm_deg = pm_az_deg
  if pm_amp_deg < pm_az_deg
    let pm_deg = pm_amp_deg
  end
  print loop_az_db ugf_az_mhz pm_az_deg loop_amp_db ugf_amp_mhz pm_amp_deg
  print pm_deg
else
  echo "ota_loop: a measure failed, no figures"
end
.endc

.end
