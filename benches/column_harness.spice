* =============================================================================
* column_harness.spice: column, references and sequencer
* =============================================================================
* Included by every bench that reads the column. The including deck supplies
* the sequencer inputs (see read_harness.spice) and the light current on pdn,
* and must hold rst_n_src low until tpower. Benches ramp the light from 0 A
* by tpower as well: a lit photodiode, forward-biased while the row driver
* has too little supply to hold TX low, makes the transient crawl at ss_cold.

.include ../spice/column.spice
.include read_harness.spice

* ---- column ---------------------------------------------------------------------
xcol vdd 0 ibias pdn pd sel tx rst_b s1 s2_col az_col amp_col cmp mode
+ vcm vref_cds vref_dif vth_hi vth_lo vout flag col column

* ---- driver skew (review finding D6) ---------------------------------------------
* An RC of 0.69 RC = skew delays AMP, or S2 and AZ together, at the column's
* input buffers; at zero skew the links are 1 kOhm into 1 fF.
.param skew_amp=0 skew_s2az=0
rlink_s2  s2  s2_col  1k
rlink_az  az  az_col  1k
rlink_amp amp amp_col 1k
clink_s2  s2_col  0 {1f + skew_s2az*1.443m}
clink_az  az_col  0 {1f + skew_s2az*1.443m}
clink_amp amp_col 0 {1f + skew_amp*1.443m}

