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
+ vcm vref_cds vref_dif vth_hi vth_lo vout flag0 col column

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


* ---- FLAG to the sequencer -------------------------------------------------------
* The column is column 0 of the sequencer's flag vector; the other inputs are
* held low. FLAG's wire is counted like the sequencer's outputs.
cflag0  flag0 0 20f
rflag1  flag1  0 1k
rflag2  flag2  0 1k
rflag3  flag3  0 1k
rflag4  flag4  0 1k
rflag5  flag5  0 1k
rflag6  flag6  0 1k
rflag7  flag7  0 1k
rflag8  flag8  0 1k
rflag9  flag9  0 1k
rflag10 flag10 0 1k
rflag11 flag11 0 1k
rflag12 flag12 0 1k
rflag13 flag13 0 1k
rflag14 flag14 0 1k
rflag15 flag15 0 1k
