slice_full: row read of the slice, all sixteen columns whole
* =============================================================================
* slice_full.spice: the slice_row scene and checks on the whole slice
* =============================================================================
* Every column has its whole readout: the netlist is spice/slice.spice as it
* stands. Run at nominal against slice_row, it checks the lumping there: the
* victim's VOUT and settle_us. Too long for CI (make slice-full). It also
* prints the slice's supply current while awake (R2, its PD release to the
* fall of AMP) and in power-down (10 to 18 us after R1's PD). In power-down
* bias_ref returns the bench's 2 uA to VDD, so that current is added back.
.option gmin=1e-16
.option klu
.include ../spice/slice.spice

* The slice has its own supply branch, so that its power-down current can be
* read apart from the sequencer's output buffers.
vsense vdd vdd_slice 0
xslice vdd_slice 0 ibias pd_slice sel tx rst_b s1 s2 az amp cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo
+ pdn0 pdn1 pdn2 pdn3 pdn4 pdn5 pdn6 pdn7 pdn8 pdn9 pdn10 pdn11 pdn12 pdn13 pdn14 pdn15
+ vout0 vout1 vout2 vout3 vout4 vout5 vout6 vout7 vout8 vout9 vout10 vout11 vout12 vout13 vout14 vout15
+ flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 flag8 flag9 flag10 flag11 flag12 flag13 flag14 flag15
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 slice

.control
set fullcols = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
.endc
.include slice_harness.spice

.save v(vdd) v(pd_slice) v(s1) v(s2) v(amp) v(vmark) v(fmark) v(wake)
+ v(vth_hi) v(vth_lo)
.save v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7)
+ v(col8) v(col9) v(col10) v(col11) v(col12) v(col13) v(col14) v(col15)
.save v(vout0) v(vout1) v(vout2) v(vout3) v(vout4) v(vout5) v(vout6) v(vout7)
+ v(vout8) v(vout9) v(vout10) v(vout11) v(vout12) v(vout13) v(vout14) v(vout15)
.save v(moved0) v(moved1) v(moved2) v(moved3) v(moved4) v(moved5) v(moved6) v(moved7)
+ v(moved8) v(moved9) v(moved10) v(moved11) v(moved12) v(moved13) v(moved14) v(moved15)
.save i(vsense)
* The maximum step is set apart from the print step: ngspice would cap it at 2 ns.
.tran 2n {tstop} 0 5u
.control
let t_wake = -1
let t_amp = -1
let t_sleep = -1
meas tran t_wake when v(pd_slice)=$&vh fall=3
meas tran t_amp when v(amp)=$&vh fall=2
meas tran t_sleep when v(pd_slice)=$&vh rise=2
if t_wake < 0 | t_amp < 0 | t_sleep < 0
  echo "slice_full: the power-down windows were not found; no current"
else
  let tp0 = t_sleep + 10u
  let tp1 = t_sleep + 18u
  meas tran i_awake avg i(vsense) from=$&t_wake to=$&t_amp
  meas tran i_pd avg i(vsense) from=$&tp0 to=$&tp1
  let awake_ua = 1e6*i_awake
  let pd_na = 1e9*(i_pd + 2u)
  echo "idd_awake_ua = $&awake_ua"
  echo "idd_pd_na = $&pd_na"
end
.endc
.end
