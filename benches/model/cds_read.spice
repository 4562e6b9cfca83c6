model_gain: short read of the transistor column, a static difference read and four CDS levels
* =============================================================================
* cds_read.spice: static difference read, then four normal reads at stepped light
* =============================================================================
* Frames are 20 us with the light scaled to keep the charge of a 1 ms frame,
* as in the wake bench. Read R0 is the sequencer's flush after reset. R1 and
* R2 are normal reads and R3 a difference read, all at the static light
* level, so R3's output is the column's own static error after a 20 us hold.
* Reads R4 to R7 each see the light of the frame before them. The light
* steps 1.5 us into each read, after its transfer, so each read integrates
* one level. Each of R4 to R7 measures its own swing on COL, so the
* photodiode's lag between levels needs no restart.
.option gmin=1e-16
.include $ROOT/benches/column_harness.spice

* ---- frame plan ------------------------------------------------------------------
.param tframe=20u t0=1u
.param scale={1m/tframe}
.param tstop={t0 + 7*tframe + 2.6u}
.param tstatic={t0 + 1.5u}
.param tstep1={t0 + 3*tframe + 1.5u} tstep2={t0 + 4*tframe + 1.5u}
.param tstep3={t0 + 5*tframe + 1.5u} tstep4={t0 + 6*tframe + 1.5u}
* light of each level, as in a 1 ms frame (20 to 35 mV of COL swing a pA)
.param light0=5p light1=2p light2=4p light3=6p light4=8.5p

* ---- sequencer inputs ----------------------------------------------------------------
* MODE is requested half a frame ahead of R3 and dropped half a frame after it.
vclk_en  clk_en_src  0 pulse(0 {vdd} {t0-200n} 2n 2n 3u {tframe})
vrst_n   rst_n_src   0 pwl(0 0 {tpower} 0 {tpower+2n} {vdd})
vstart   start_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vframe   frame_src   0 pulse(0 {vdd} {t0} 2n 2n 40n {tframe})
vrestart restart_src 0 0
vmode    mode_src    0 pwl(0 0 {t0+2.5*tframe} 0 {t0+2.5*tframe+2n} {vdd}
+ {t0+3.5*tframe} {vdd} {t0+3.5*tframe+2n} 0)

* ---- static light, then stepped light ------------------------------------------------
ilight pdn 0 pwl(0 0 {tpower} 0
+ {tstatic} 0 {tstatic+10n} {light0*scale}
+ {tstep1} {light0*scale} {tstep1+10n} {light1*scale}
+ {tstep2} {light1*scale} {tstep2+10n} {light2*scale}
+ {tstep3} {light2*scale} {tstep3+10n} {light3*scale}
+ {tstep4} {light3*scale} {tstep4+10n} {light4*scale})

.save v(vdd) v(col) v(vout) v(s1) v(s2) v(vmark) v(pdn)
* The maximum step is set apart from the print step: ngspice would cap it at 2 ns.
.tran 2n {tstop} 0 5u

.control
set num_threads=1
echo "gmin = 1e-16"
run

let vh = 0.5*v(vdd)[length(v(vdd))-1]
let nfail = 0

* ---- static difference read ------------------------------------------------------------
* R2's signal sample is the old value that R3's S1 samples after the hold;
* pd_after is the photodiode as R2's transfer left it.
let tsig = -1
let told = -1
let vsig = -1
let vold = -1
let vnew = -1
let vout_n = -1
let vout_d = -1
let pd_after = -1
meas tran tsig when v(s2)=$&vh fall=2
meas tran told when v(s1)=$&vh fall=3
meas tran vsig find v(col) when v(s2)=$&vh fall=2
meas tran vold find v(col) when v(s1)=$&vh fall=3
meas tran vnew find v(col) when v(s2)=$&vh fall=3
meas tran vout_n find v(vout) when v(vmark)=$&vh fall=2
meas tran vout_d find v(vout) when v(vmark)=$&vh fall=3
meas tran pd_after find v(pdn) when v(s2)=$&vh fall=2
if tsig < 0 | told < 0 | vsig < 0 | vold < 0 | vnew < 0 | vout_n < 0 | vout_d < 0 | pd_after < 0
  let nfail = nfail + 1
else
  let thold = told - tsig
  echo "static_point $&thold $&vsig $&vold $&vnew $&vout_n $&vout_d $&pd_after"
end

* ---- normal reads at stepped light -------------------------------------------------------
let read = 4
while read <= 7
  let vrst = -1
  let vsig = -1
  let vout_k = -1
  meas tran vrst find v(col) when v(s1)=$&vh fall=$&read
  meas tran vsig find v(col) when v(s2)=$&vh fall=$&read
  meas tran vout_k find v(vout) when v(vmark)=$&vh fall=$&read
  if vrst < 0 | vsig < 0 | vout_k < 0
    let nfail = nfail + 1
  else
    echo "read_point $&read $&vrst $&vsig $&vout_k"
  end
  let read = read + 1
end
if nfail > 0
  echo "cds_read: $&nfail reads found nothing"
  echo "read_point broken"
  echo "static_point broken"
end
.endc
.end
