power: column supply power over a difference read
* =============================================================================
* power.spice: supply power averaged over one active difference read
* =============================================================================
* The harness's vdd source feeds the column, the sequencer's output buffers
* and the 2 uA bias source into IBIAS, so all three are in the figure. The
* sequencer itself (d_cosim) and its bridges draw no supply current.
* Frames are 20 us with the light scaled to keep a 1 ms frame's charge.
*   read  mode        measured
*   R0    flush       -
*   R1    difference  -
*   R2    difference  active_uw: mean of -i(vdd)*vdd, PD release to PD again
.option gmin=1e-16
.include column_harness.spice

* ---- frame plan ------------------------------------------------------------------
.param tframe=20u t0=1u
.param ilight={4p*1m/tframe}
.param tstop={t0 + 2*tframe + 2.6u}

* ---- sequencer inputs: every read requested in difference mode --------------------------
vclk_en  clk_en_src  0 pulse(0 {vdd} {t0-200n} 2n 2n 3u {tframe})
vrst_n   rst_n_src   0 pwl(0 0 {tpower} 0 {tpower+2n} {vdd})
vstart   start_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vframe   frame_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vrestart restart_src 0 0
vmode    mode_src    0 {vdd}

* ---- light -------------------------------------------------------------------------------
ilight pdn 0 pwl(0 0 {tpower} {ilight})

.save v(vdd) v(pd) v(s2) v(mode) vdd#branch
* The maximum step is set apart from the print step: ngspice would cap it at 2 ns.
.tran 2n {tstop} 0 5u

.control
set num_threads=1
echo "gmin = 1e-16"
run

let vh = 0.5*v(vdd)[length(v(vdd))-1]
let vsup = v(vdd)[length(v(vdd))-1]
let nfail = 0

* ---- read R2: its s2 fall, then its PD release and PD again -----------------------------
let ts2 = -1
let tpd = -1
let tpd_end = -1
let tmode = -1
meas tran ts2 when v(s2)=$&vh fall=2
if ts2 < 0
  let nfail = nfail + 1
else
  let tsearch = ts2 - 1.9u
  meas tran tpd when v(pd)=$&vh fall=1 td=$&tsearch
  meas tran tpd_end when v(pd)=$&vh rise=1 td=$&ts2
  meas tran tmode find v(mode) at=$&ts2
  if tpd < 0 | tpd > ts2 | tpd_end < ts2 | tmode < vh
    let nfail = nfail + 1
  end
end

if nfail > 0
  echo "power: difference read R2 was not found; no figure"
else
  let iavg = 1
  meas tran iavg avg i(vdd) from=$&tpd to=$&tpd_end
  if iavg > 0
    echo "power: the supply current average failed; no figure"
  else
    let read_us = 1e6*(tpd_end - tpd)
    let idd_ua = -1e6*iavg
    let active_uw = idd_ua*vsup
    * bias reference: 2 uA from the same supply
    let bias_uw = 2*vsup
    echo "read_us = $&read_us"
    echo "idd_ua = $&idd_ua"
    echo "bias_uw = $&bias_uw"
    echo "active_uw = $&active_uw"
  end
end
.endc
.end
