flush_first: first difference reads after power-up, mid light
* =============================================================================
* flush_first.spice: difference error of the first reads after power-up
* =============================================================================
* Four difference reads 1 ms apart at constant mid light, from a power-up in
* which the light current forward-biases the photodiode. Unlike the other
* read benches this one keeps the light on from 0 s, which it is there to test. The first
* three sampled reads print their output error. With the sequencer's flush the
* first read is the flush row, so the second sampled read is the first whose
* old value came from a transfer; without it, the first sampled read's
* transfer starts from the forward-biased photodiode.
.option gmin=1e-16
.include column_harness.spice

.param tframe=1m t0=1u ilight=5p
.param tstop={t0 + 3*tframe + 2.6u}

vclk_en  clk_en_src  0 pulse(0 {vdd} {t0-200n} 2n 2n 3u {tframe})
vrst_n   rst_n_src   0 pwl(0 0 {tpower} 0 {tpower+2n} {vdd})
vstart   start_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vframe   frame_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vrestart restart_src 0 0
vmode    mode_src    0 {vdd}
ilight   pdn 0 {ilight}

.save v(vdd) v(col) v(vout) v(s1) v(s2) v(vmark) v(pdn)
* The maximum step is set apart from the print step: ngspice would cap it at 2 ns.
.tran 2n {tstop} 0 5u

.control
set num_threads=1
echo "gmin = 1e-16"
run
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let pd_start = v(pdn)[0]
echo "photodiode at the DC start: $&pd_start V"
let nreads = 0
let k = 1
while k <= 3
  let vheld = -1
  let vfresh = -1
  let vout_k = -1
  meas tran vheld find v(col) when v(s1)=$&vh fall=$&k
  meas tran vfresh find v(col) when v(s2)=$&vh fall=$&k
  meas tran vout_k find v(vout) when v(vmark)=$&vh fall=$&k
  if vheld > 0 & vfresh > 0 & vout_k > 0
    let err_mv = 1000*(vout_k - 0.8)/1.967
    let seen_mv = 1000*(vheld - vfresh)
    echo "sampled read $&k: difference $&err_mv mV, held minus fresh on the column $&seen_mv mV"
    let nreads = k
  end
  let k = k + 1
end
echo "sampled_reads = $&nreads"
.endc
.end
