* =============================================================================
* read_harness.spice: supply, references and sequencer of a read bench
* =============================================================================
* Included by the column and slice harnesses. The including deck supplies
* the sequencer inputs (nodes *_src, see below), connects the readout to the
* nodes below, and must hold rst_n_src low until tpower.
*
*   source node       sequencer input
*   clk_en_src        clock gate, low parks the clock
*   rst_n_src         reset, active low
*   start_src         row read request
*   mode_src          1 = difference read
*   restart_src       restart of the flush rule
*   frame_src         first row of a frame
*
*   node              to the readout
*   vdd ibias         supply and the 2 uA bias current
*   vcm vref_cds vref_dif vth_hi vth_lo    references through 1 kOhm
*   pd sel tx rst_b s1 s2 az amp cmp mode  the sequencer's buffered controls

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include seq_drive.spice

* ---- bench levels ----------------------------------------------------------
.param vcm=0.6 vref_cds=0.45 vref_dif=0.8
* G_chain is the design value from the tt S/H run: 2 x buffer gain 0.9836
.param gchain=1.967
.param vth_hi={vref_dif + 35m*gchain} vth_lo={vref_dif - 35m*gchain}

* ---- power-up ramp ---------------------------------------------------------------
* The supply, the references and the bias current all rise from 0 V over
* tpower, so the operating point is the unpowered one and needs no stepping.
* Benches hold rst_n low until tpower, and the sequencer then keeps the column
* in power-down until its first row, the flush.
.param tpower=0.5u

* ---- supply and bias ---------------------------------------------------------
vdd vdd 0 pwl(0 0 {tpower} {vdd})
ibias vdd ibias pwl(0 0 {tpower} 2u)

* ---- references through 1 kOhm ------------------------------------------------
vvcm      vcm_src      0 pwl(0 0 {tpower} {vcm})
vvref_cds vref_cds_src 0 pwl(0 0 {tpower} {vref_cds})
vvref_dif vref_dif_src 0 pwl(0 0 {tpower} {vref_dif})
vvth_hi   vth_hi_src   0 pwl(0 0 {tpower} {vth_hi})
vvth_lo   vth_lo_src   0 pwl(0 0 {tpower} {vth_lo})
rvcm      vcm_src      vcm      1k
rvref_cds vref_cds_src vref_cds 1k
rvref_dif vref_dif_src vref_dif 1k
rvth_hi   vth_hi_src   vth_hi   1k
rvth_lo   vth_lo_src   vth_lo   1k

* ---- sequencer inputs through 1 kOhm ----------------------------------------------
rclk_en  clk_en_src  clk_en   1k
rrst_n   rst_n_src   rst_n    1k
rstart   start_src   start    1k
rmode    mode_src    mode_req 1k
rrestart restart_src restart  1k
rframe   frame_src   frame    1k

* ---- sampling markers (bench only) ------------------------------------------------
* Taken from the sequencer's own edges, so that a bench follows the read's
* timing at any clock. vmark falls where VOUT is read: at CMP in difference
* reads (the comparators' decision) and at the fall of AMP in normal reads. It
* is AMP and not CMP, and so has one fall per read and none in a flush row.
* fmark falls at the PD that ends a read with AMP, after the motion result has
* been registered. Both leave the digital edge within 10 ps, ahead of the
* 1 ns bridges and the kit buffers that carry the same edge to the column.
amark_v [amp_d ~cmp_d] vmark_d mark_and
amark_f amp_d pd_d one_d zero_d zero_d fmark_d fmark_nd mark_latch
amark_one  one_d  mark_high
amark_zero zero_d mark_low
.model mark_and   d_and rise_delay=1p fall_delay=1p input_load=1f
.model mark_latch d_srlatch sr_delay=1p enable_delay=1p set_delay=1p reset_delay=1p
+                 rise_delay=1p fall_delay=1p ic=0
.model mark_high  d_pullup load=1f
.model mark_low   d_pulldown load=1f
amark_out [vmark_d fmark_d] [vmark fmark] mark_bridge
.model mark_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                  input_load=1f t_rise=10p t_fall=10p
rvmark vmark 0 1meg
rfmark fmark 0 1meg

* ---- loads on the sequencer's own outputs -------------------------------------------
cwake   wake   0 20f
cbusy   busy   0 20f
