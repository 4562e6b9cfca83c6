pd_leak: supply current in power-down after a read
* =============================================================================
* pd_leak.spice: supply current in power-down, from a transient
* =============================================================================
* Run at 70 C (signoff --at temp=70). R0 (flush) and R1 (normal) on 20 us
* frames, then the clock stays parked and the column sits in power-down.
* idd_na is the mean of -i(vdd) from 50 to 100 us after R1's PD.
* The harness's vdd feeds the column, the sequencer's 28 output buffers and
* the 2 uA bias source. In power-down col_bias clamps IBIAS to VDD, so that
* source's current returns to the vdd node and only its leakage to VSS
* passes through vdd: ibias_over_vdd_mv checks the clamp.
* Split: a replica of the sequencer's 28 output buffers on its own supply,
* each input on the real buffer's output (the same logic level in
* power-down), gives their share; the column's is the rest.
.option gmin=1e-16
.include column_harness.spice

* ---- frame plan: two reads, then the hold ------------------------------------------
.param tframe=20u t0=1u
.param ilight={4p*1m/tframe}
.param ihold=4p
.param tstop={t0 + tframe + 106u}

* ---- sequencer inputs: two pulses each ---------------------------------------------------
vclk_en  clk_en_src  0 pulse(0 {vdd} {t0-200n} 2n 2n 3u {tframe} 2)
vrst_n   rst_n_src   0 pwl(0 0 {tpower} 0 {tpower+2n} {vdd})
vstart   start_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe} 2)
vframe   frame_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe} 2)
vrestart restart_src 0 0
vmode    mode_src    0 0

* ---- light: a 20 us frame's level for the reads, a 1 ms frame's in the hold ----------------
ilight pdn 0 pwl(0 0 {tpower} {ilight} {t0+tframe+2u} {ilight} {t0+tframe+2.1u} {ihold})

* ---- replica of the sequencer's output buffers, own supply ---------------------------------
vdd_rep vdd_rep 0 pwl(0 0 {tpower} {vdd})
xrep_pd     pd     0 0 vdd_rep vdd_rep rep_pd     sky130_fd_sc_hd__buf_2
xrep_sel    sel    0 0 vdd_rep vdd_rep rep_sel    sky130_fd_sc_hd__buf_2
xrep_rst_b  rst_b  0 0 vdd_rep vdd_rep rep_rst_b  sky130_fd_sc_hd__buf_2
xrep_tx     tx     0 0 vdd_rep vdd_rep rep_tx     sky130_fd_sc_hd__buf_2
xrep_s1     s1     0 0 vdd_rep vdd_rep rep_s1     sky130_fd_sc_hd__buf_2
xrep_s2     s2     0 0 vdd_rep vdd_rep rep_s2     sky130_fd_sc_hd__buf_2
xrep_az     az     0 0 vdd_rep vdd_rep rep_az     sky130_fd_sc_hd__buf_2
xrep_amp    amp    0 0 vdd_rep vdd_rep rep_amp    sky130_fd_sc_hd__buf_2
xrep_cmp    cmp    0 0 vdd_rep vdd_rep rep_cmp    sky130_fd_sc_hd__buf_2
xrep_mode   mode   0 0 vdd_rep vdd_rep rep_mode   sky130_fd_sc_hd__buf_2
xrep_moved0  moved0  0 0 vdd_rep vdd_rep rep_moved0  sky130_fd_sc_hd__buf_2
xrep_moved1  moved1  0 0 vdd_rep vdd_rep rep_moved1  sky130_fd_sc_hd__buf_2
xrep_moved2  moved2  0 0 vdd_rep vdd_rep rep_moved2  sky130_fd_sc_hd__buf_2
xrep_moved3  moved3  0 0 vdd_rep vdd_rep rep_moved3  sky130_fd_sc_hd__buf_2
xrep_moved4  moved4  0 0 vdd_rep vdd_rep rep_moved4  sky130_fd_sc_hd__buf_2
xrep_moved5  moved5  0 0 vdd_rep vdd_rep rep_moved5  sky130_fd_sc_hd__buf_2
xrep_moved6  moved6  0 0 vdd_rep vdd_rep rep_moved6  sky130_fd_sc_hd__buf_2
xrep_moved7  moved7  0 0 vdd_rep vdd_rep rep_moved7  sky130_fd_sc_hd__buf_2
xrep_moved8  moved8  0 0 vdd_rep vdd_rep rep_moved8  sky130_fd_sc_hd__buf_2
xrep_moved9  moved9  0 0 vdd_rep vdd_rep rep_moved9  sky130_fd_sc_hd__buf_2
xrep_moved10 moved10 0 0 vdd_rep vdd_rep rep_moved10 sky130_fd_sc_hd__buf_2
xrep_moved11 moved11 0 0 vdd_rep vdd_rep rep_moved11 sky130_fd_sc_hd__buf_2
xrep_moved12 moved12 0 0 vdd_rep vdd_rep rep_moved12 sky130_fd_sc_hd__buf_2
xrep_moved13 moved13 0 0 vdd_rep vdd_rep rep_moved13 sky130_fd_sc_hd__buf_2
xrep_moved14 moved14 0 0 vdd_rep vdd_rep rep_moved14 sky130_fd_sc_hd__buf_2
xrep_moved15 moved15 0 0 vdd_rep vdd_rep rep_moved15 sky130_fd_sc_hd__buf_2
xrep_wake   wake   0 0 vdd_rep vdd_rep rep_wake   sky130_fd_sc_hd__buf_2
xrep_busy   busy   0 0 vdd_rep vdd_rep rep_busy   sky130_fd_sc_hd__buf_2

.save v(vdd) v(pd) v(s2) v(ibias) vdd#branch vdd_rep#branch
* The maximum step is set apart from the print step: ngspice would cap it at 2 ns.
.tran 2n {tstop} 0 5u

.control
set num_threads=1
echo "gmin = 1e-16"
run

let vh = 0.5*v(vdd)[length(v(vdd))-1]
let nfail = 0

* ---- R1: its s2 fall and PD again; no read after it ----------------------------------
let ts2 = -1
let tpd_end = -1
meas tran ts2 when v(s2)=$&vh fall=1
if ts2 < 0
  let nfail = nfail + 1
else
  meas tran tpd_end when v(pd)=$&vh rise=1 td=$&ts2
  if tpd_end < ts2
    let nfail = nfail + 1
  end
end

if nfail > 0
  echo "pd_leak: read R1 was not found; no figure"
else
  let tw0 = tpd_end + 50u
  let tw1 = tpd_end + 100u
  let pdmin = -1
  let iall = 1
  let irep = 1
  let vbias = -1
  meas tran pdmin min v(pd) from=$&tpd_end to=$&tw1
  meas tran iall avg i(vdd) from=$&tw0 to=$&tw1
  meas tran irep avg i(vdd_rep) from=$&tw0 to=$&tw1
  meas tran vbias avg v(ibias) from=$&tw0 to=$&tw1
  if pdmin < vh
    echo "pd_leak: PD did not stay high through the hold; no figure"
  else
    if iall > 0 | irep > 0 | vbias < 0
      echo "pd_leak: a current average failed; no figure"
    else
      let idd_na = -1e9*iall
      let idd_buf_na = -1e9*irep
      let idd_col_na = idd_na - idd_buf_na
      let ibias_over_vdd_mv = 1000*(vbias - v(vdd)[length(v(vdd))-1])
      echo "ibias_over_vdd_mv = $&ibias_over_vdd_mv"
      echo "idd_buffers_na = $&idd_buf_na"
      echo "idd_column_na = $&idd_col_na"
      echo "idd_na = $&idd_na"
    end
  end
end
.endc
.end
