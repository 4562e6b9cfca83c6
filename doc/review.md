# Design-review table

The design review of the plan found eleven faults (D1 to D11), a second review found two more in the
sequencer's rule (R2-1, R2-2), and a review of the first landing found ten (R3-1 to R3-10, of which R3-9 and
R3-10 belong to the model), and a review of the drawn core, the model and the logic found thirteen (R4-1 to
R4-13, section 7). The findings and their fixes are kept in the design-review record (section 1,
Result). This table gives, for each, the test or run that shows it, its figure, the run that made it, where the
figure comes from and its status.

A run named `BENCH CORNER` is `signoff sim signoff/column.toml BENCH --corner CORNER` (with `--at temp=70` where
the corner is marked 70 C); its deck is `benches/BENCH.spice`. Since the pixel and the S/H were drawn, such a run
simulates their extracted layouts (capacitance only) with every other block from its schematic; this is marked
"extracted core". Rows marked "first landing" were run on the all-schematic column before the core was drawn
and before the repairs of section 2; they are kept as the record of that design and were not all repeated.

## 1. Findings of the plan's review

The table lists each finding with the run that shows it. Runs marked "review" are outside CI (`make review`
repeats them); the others are rows of `signoff run`.

| id | test or run | figure | run | status |
|---|---|---|---|---|
| D1 | S/H buffer slope over COL 0.25 V to reset + 50 mV, and the load's top margin (limit 1 %, 100 mV) | slope varies 0.10 / 0.14 / 0.17 %; margin 413 / 294 / 555 mV at tt / ss_cold / ff_hot | chain_sh tt, ss_cold, ff_hot (review) | met |
| D1 | cds_lin at ss_cold | range 469 mV, INL 0.03 % | cds_lin ss_cold | met |
| D2 | diff_static, dark level, tt at 70 C, gmin 1e-12 / 1e-14 / 1e-16 / 1e-18 (two smallest within 0.5 mV) | -48.7 / 1.63 / 2.11 / 2.04 mV | benches/review/gmin_sweep.sh (review) | met: 0.07 mV apart |
| D3 | V(FD) - VDD 50 ns after reset (allocation 25 mV), first landing with the 50 fF wire estimate on RST_B | 20.6 / 14.7 / 26.0 mV at tt / ss_cold / ff_hot | front_read tt, ss_cold, ff_hot (review, first landing) | missed at ff_hot by 1 mV, mended below |
| D3 | V(FD) - VDD 50 ns after reset and once the ramp has ended, RST_B ramped on the 4 x 4 um MIM inside row_drv, no row-line estimate (R3-6) | 15.9 / 4.6 / 23.6 mV at 50 ns, 20.7 / 15.7 / 26.0 mV settled; ramp 79 / 136 / 53 ns (10-90 %) at tt / ss_cold / ff_hot | front_read tt, ss_cold, ff_hot (review, extracted core, all four light levels) | met at 50 ns; settled 1 mV over the allocation at ff_hot, the hold rows below hold |
| D3 | diff_static, largest over dark to full scale, 70 C | 2.8 / 3.3 / 4.4 mV at tt / ss_cold / ff_hot | diff_static 70 C (CI run, extracted core) | met |
| D4 | FD held 1 ms at 70 C from VDD - 20 mV, - 0.3 V, - 0.6 V | drift -2.03 / -0.20 / -0.19 mV; TX n+ junction -71.3 fA at each level, reset p+ junction +25.7 / +65.6 / +65.7 fA, reset channel +0.7 / +1.4 / +1.5 fA, TX channel under 0.01 fA; C_FD 21.7 fF | front_hold tt 70 C (review) | met: one-sided 71 fA on 21.7 fF is 3.3 mV per ms, inside the 3.5 mV share |
| D5 | motion judgement on synthetic records: a static pixel drifting 30 mV counts as a false flag; swapped, missing, duplicate or garbled records fail | 15 tests pass | tests/test_motion.py (pytest) | met |
| D5 | motion at ff_hot with +-20 and +-50 mV reads, margins to each threshold | reads of -14, +19, -48 and +46 mV on the column: VOUT over VTH_HI -95 / -30 / -161 / +25 mV, under VTH_LO -43 / -108 / +23 / -163 mV; flags 0 / 0 / 1 / 1 | motion ff_hot extra=1, nominal (review) | met: each edge flips between 20 and 50 mV |
| D6 | row with 1 ns of extra skew on AMP, and on S2 and AZ (VOUT moves <= 0.5 mV, no flag changes) | chain error (VOUT less VREF + 1.967 x the column difference) moved by at most 0.34 mV (AMP late) and 0.50 mV (S2 and AZ late) over the five reads; raw VOUT by at most 0.64 and 0.69 mV, the rest being the column level itself; no flag changed | row ff_hot, baseline and skew_amp=1n, skew_s2az=1n (review) | met, at the 0.5 mV bound |
| D7 | first difference reads after power-up at mid light (5 pA), photodiode forward-biased at the DC start (-0.09 V), with the flush and without it | error of the first read whose old value came from a transfer, then of the next: 3.9 and 1.2 mV with the flush; -224.5 and -327.5 mV without it | flush_first tt (review, first landing); without the flush, the same run on a copy with the planted sequencer fault (flush one frame short, so no flush after power-up) | met: the flush removes the error |
| D7 | the same with the flush, ramped supply | error of the first read whose old value came from a transfer, then of the next: 1.40 and 0.28 mV; photodiode at the DC start -0.19 V | flush_first tt (review, extracted core) | met |
| D8 | cds_lin at tt with 1 and with 8 preconditioning frames | range 586 / 590 mV, INL 0.07 / 0.10 % with 1 / 8 preconditioning frames; swing of the dark level 7.9 / 1.9 mV, so the lag after the flush is about 6 mV at dark and under 0.5 mV from the second level up | cds_lin tt (CI run) and cds_lin tt nprecond=8 (review) | recorded; INL holds either way |
| D9 | 128 rows in 7.8 us slots (390 or 391 clocks), frames of 1 ms; hold from each row's transfer to the sampling of its old FD value in the next frame's difference read (tolerance +-20 ticks: S1 closes 18 ticks before TX ends within a read, plus a tick of slot rounding) | 49,982 ticks (0.99964 ms) on each of the 1,802 held reads; the column is awake 21.5 % of the time | seq_bench | met |
| D10 | phase margin of both feedback configurations (limit 60 deg) | worse loop 91.8 / 93.8 / 89.8 deg at tt / ss_cold / ff_hot | ota_loop (CI run, with the summing-node hold switch as load) | met |
| D11 | photodiode alone at 70 C, drop after 1 ms and 10 ms of dark | 52.0 / 516 mV at tt, 44.7 / 445 mV at ss_cold, 60.9 / 604 mV at ff_hot | front_dark tt, ss_cold, ff_hot 70 C (review) | booked: 1 ms frames keep 0.4 V of swing; 10 ms holds lose the top of the range |
| D11 | diff_long at 70 C (stretch) | 16.9 / 5.6 / 44.4 mV at tt / ss_cold / ff_hot (first landing); 8.9 / 4.1 / 16.2 mV (extracted core) | diff_long 70 C (CI runs) | met (stretch) since the repairs of section 2 |
| R2-1 | flush of a whole frame and a two-frame mask after each restart, 128 independent rows | 0 failed of 32201 checks | seq_restart | met |
| R2-2 | 10 ms hold with the clock running, restart after a 2 ms clock stop | included above | seq_restart | met |



## 2. Findings of the first landing's review

| id | test or run | figure | run | status |
|---|---|---|---|---|
| R3-1 | operating point of every read bench: no transient fallback, no failed gmin or source stepping, in any run log | none in the 56 bench runs of the CI run (dynamic gmin stepping completes at t = 0 in some ss_cold runs); before, the row bench at ss_cold failed gmin and source stepping and fell back to a transient operating point twice | `signoff run signoff/column.toml` (CI run, extracted core) | met |
| R3-1 | motion over 30 mismatch seeds at each corner, every seed complete, worst margin of a judged read to its threshold (VOUT at the decision) | tt: 30 of 30 complete, 0 missed, 0 false, worst margin 54.8 mV (must flag) and 46.4 mV (must stay clear); ss_cold: 30 of 30 complete, 0 missed, 0 false, worst margin 64.4 mV and 45.5 mV; ff_hot: 30 of 30 complete, 0 missed, 0 false, worst margin 45.3 mV and 45.3 mV; no transient fallback and no failed stepping in any of the 90 run logs (dynamic gmin stepping completes at t = 0 in 5 tt, 23 ss_cold and 2 ff_hot seeds); an earlier ss_cold run, with the 5 x 5 um ramp MIM in row_drv of entry 28 of the failures record, also completed 30 of 30 (66.1 mV and 47.9 mV) | `signoff sim signoff/column.toml motion --corner C --samples 30` at tt, ss_cold and ff_hot (review, extracted core, final circuit) | met |
| R3-1 | motion over CI's 10 seeds, final circuit | every seed complete, 0 missed, 0 false; worst margin 55.8 / 64.5 / 46.9 mV (must flag) and 49.1 / 49.0 / 47.7 mV (must stay clear) at tt / ss_cold / ff_hot | motion (CI run, extracted core) | met |
| R3-2 | lowest level of the summing node (xcol.xdiff.inn) after power-up, held at VCM over power-down and wake | 225 / 143 / 356 mV at tt / ss_cold / ff_hot (was -342 mV at tt); the plates of Cs and Cf stay above 196 mV | row (CI run, extracted core) | met: the node stays above ground |
| R3-3 | cds_noise on the extracted core, with its breakdown | 552 / 549 / 606 uV at tt / ss_cold / ff_hot; at ff_hot tracking 314 uV, amplify 357 uV, kT/C of the hold caps 104 uV, of Cs and Cf 143 uV | cds_noise (CI run, extracted core) | met with 13 % margin; the estimate's method is unchanged (below) |
| R3-4 | one folder for documents | doc/ holds the design-review record, this table and the failures record | reading | met |
| R3-5 | column pitch (superseded by R4-6 in section 7: the site is now a drawn photodiode and the S/H bounds P) | P = 12.84 um: a 3.00 um photodiode site (dnwell.2, photo.2), 4.50 um to the reset PMOS's n-well (nwell.7), 0.84 um of n-well (nwell.1) and 4.50 um to the next pixel's site. Pixel 12.84 x 12.84 um (164.87 um2), S/H 12.84 x 169.73 um (2179.3 um2), one pitch wide; a 2 x 2 pixel array, a 3 x 3 array with bare deep n-well squares at the sites, two abutted S/H cells and the pixel on top of the S/H are clean in Magic's full rules and the KLayout deck | layout/pixel.tcl, layout/sh.tcl; scratch tiling runs of Magic's DRC and KLayout's deck (review) | met |
| R3-6 | reset kick with the row-line wire estimates gone, ramp capacitance a kit MIM inside row_drv | see D3 above | front_read (review, extracted core) | met at 50 ns |
| R3-7 | decks on extracted cells | chain_sh and front_hold read device figures and run with `--schematic` (said in each deck and in `make review`); no other deck probes a pixel or S/H device; the model's block decks (benches/model/) read node voltages and source currents only, and model_gain runs them on the extracted pixel and S/H | reading; chain_sh and front_hold without `--schematic` stop with "no such vector" | met |
| R3-8 | drawn cells' own configurations list only their cell | signoff/pixel.toml and signoff/sh.toml list one cell each and include the bench's helpers as built netlists; both end SIGNOFF PASS | `signoff run signoff/pixel.toml`, `signoff run signoff/sh.toml` (CI run) | met |
| R3-9 | FD held by a source at VDD - 0.02 V, - 0.3 V and - 0.6 V and at 0, 27 and 70 C, gmin 1e-22, FD as the deck's ground so that aA currents resolve; a two-junction fit against level and temperature, and its droop over 1 ms at 70 C against a floating-FD transient of the pixel alone (gmin 1e-16) | leakage fit residuals within 0.34 % at 0, 27 and 70 C at every corner (tt: 0.00 / -0.27 / +0.26 % at 0 C, 0.00 / +0.06 / -0.06 % at 70 C); droop at the three levels, model against transistors: -2.13 / -0.55 / -0.54 mV against -2.14 / -0.55 / -0.55 mV at tt, -1.82 / -0.44 / -0.44 against -1.83 / -0.45 / -0.44 mV at ss_cold, -2.51 / -0.68 / -0.67 against -2.52 / -0.69 / -0.68 mV at ff_hot (photodiode floating, its dark fall coupled into FD in both) | model_gain tt, ss_cold, ff_hot (CI run, extracted pixel) | met |
| R3-10 | scipy in CI | .ci/run pins scipy 1.17.1 beside numpy 2.4.6 and pytest 8.3.4 | reading | met |

The noise estimate is kept as it was, and it is conservative. Its tracking term takes the integrated noise at
OUT1 twice, so the S/H follower's noise counts three times in all where two samples carry it, and the kT/C of
the hold capacitors is added to a tracking integral that already holds the switches' noise on them. It also
takes no credit for the correlation of the two CDS samples at low frequency (0.68 us apart). A first look at tt
with the correlation and without the double counting gave about 513 uV against 574 uV on the schematic; the
bench was not changed, as the row is met. The bench takes C1 and C2 as one 15.6 x 15.6 um MIM
each (about 0.50 pF), while the drawn hold nodes measure 0.549 / 0.616 / 0.487 pF at tt / ss_cold / ff_hot
(model_gain's capacitance deck on the extracted S/H). The kT/C term is therefore conservative at tt and ss_cold
and 1.3 % low at ff_hot, where it would add about 0.2 uV to the 606 uV total.

## 3. Corner crossings

Each block's shortest bench and the row bench ran once at the crossings of the specification's ranges that the
locked corners leave out, on the extracted core (`make crossings`, benches/review/crossings.sh, corners in
signoff/dev_crossings.toml): ss at 0 C and 1.98 V (ss_cold_hv), ff at 70 C and 1.62 V (ff_hot_lv), ss at 70 C and
1.62 V (ss_hot), ff at 0 C and 1.98 V (ff_cold), ff devices with res and cap high at 70 C and 1.98 V
(ff_rc_high) and ss devices with res and cap low at 0 C and 1.62 V (ss_rc_low).

| block | bench and figure | ss_cold_hv | ff_hot_lv | ss_hot | ff_cold | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|
| col_bias, col_sink | sink current (uA), compliance (V) | 4.00, 0.21 | 4.00, 0.24 | 4.00, 0.24 | 4.00, 0.21 | 4.00, 0.24 | 4.00, 0.21 |
| ota | chain_ota: gain at 0.35 V out, mid-range (dB) | 49.1, 67.1 | 43.4, 65.3 | 45.0, 65.6 | 48.5, 66.9 | 43.1, 65.5 | 50.1, 67.2 |
| ota loops | ota_loop: phase margin, AZ and AMP (deg) | 102.1, 115.6 | 101.4, 112.9 | 106.5, 115.0 | 99.4, 111.6 | 100.9, 112.6 | 105.6, 113.3 |
| window | logic_window: failed reads, decision error above and below (mV) | 0, -0.38, -0.38 | 0, -0.50, -0.38 | 0, -0.50, -0.38 | 0, -0.38, -0.25 | 0, -0.50, -0.38 | 0, -0.50, -0.38 |
| strongarm | strongarm_offset, nominal: offset at VTH_HI and VTH_LO (mV at VOUT) | -0.31, -0.46 | 0.51, -0.30 | 0.01, -0.28 | -0.14, -0.45 | 0.00, -0.18 | -0.05, -0.32 |
| seq | logic_seq: read and timing errors over 12 reads | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| column | row: failed checks; CDS (mV); static difference (mV); moving difference up and down (mV) | 0; 101.8; -1.61; +93.2, -92.5 | 0; 180.3; -0.53; +97.0, -98.0 | 0; 141.1; 2.67; +92.3, -93.0 | 0; 142.1; -1.87; +100.4, -99.5 | 0; 164.1; -2.40; +86.7, -86.5 | 0; 112.2; -0.27; +105.0, -105.8 |
| column | row: largest move of VOUT from CMP to the fall of AMP over the five reads (mV) | 0.015 | 0.030 | 0.032 | 0.017 | 0.043 | 0.011 |
| column | row: lowest level of the summing node after power-up (mV) | 199 | 369 | 284 | 237 | 338 | 138 |
| pixel, row_drv | front_read: V(FD) - VDD 50 ns after reset and settled, largest over four light levels (mV) | 20.0, 23.1 | 10.3, 18.4 | 5.8, 17.8 | 21.8, 23.7 | 16.3, 19.9 | 11.6, 20.6 |
| sh | chain_sh (schematic): slope spread over the range (%), top margin of the load (mV) | 0.17, 280 | 0.11, 574 | 0.04, 406 | 0.14, 449 | 0.17, 558 | 0.15, 296 |

front_read first stopped at its brightest light level at ff_hot_lv and ff_rc_high and did not finish at ss_hot,
because its compressed light was on through the flush (failures record, entry 30); the figures above come from
the mended bench, which ran every level at every crossing.

At the locked corners chain_ota reads 51.2 / 52.4 / 48.2 dB at 0.35 V out (tt / ss_cold / ff_hot). After the OTA
and the differencing stage were resized for noise and CMP was moved (section 6), the rows of ota, ota loops,
seq and column were run again at every crossing on the present circuit (chain_ota, ota_loop, logic_seq and row,
`signoff sim signoff/dev_crossings.toml BENCH --corner C`, extracted core), and the table gives those figures.
logic_seq read no read or timing error at any crossing. The other rows (col_bias, window, strongarm, pixel and
row_drv, sh) are those of the earlier circuit and were not run again; their blocks did not change, except the
pixel's drawn photodiode (section 7). No block stopped
working and the row bench read every crossing without a failed check, so no crossing was added as a row.

## 4. Mismatch

Both runs use 30 fixed seeds at each locked corner (`make mismatch` for the comparator; the S/H's development
configuration for its pair). The comparator's figures are referred to VOUT and come from its schematic; the
S/H's come from its extracted layout.

| block | run | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| StrongARM at VTH_HI | strongarm_offset, offset mean and sigma (mV at VOUT) | -0.40, 3.15 | -0.51, 3.19 | -0.45, 3.13 |
| StrongARM at VTH_LO | strongarm_offset, offset mean and sigma (mV at VOUT) | -0.43, 2.16 | -0.30, 2.19 | -0.39, 2.16 |
| S/H pair | sh_offset, OUT1 - OUT2 on one COL level: mean and sigma (mV), worst seed | 0.08, 2.13, 4.74 | 0.18, 2.15, 4.88 | 0.13, 2.11, 4.76 |

The comparator at VTH_HI reaches its share of the motion window's random budget (3 sigma of 5 mV at the column
line, 9.8 mV at VOUT) and passes it by a little: its mean less 3 sigma is -9.86 / -10.08 / -9.85 mV at VOUT, 5.0
to 5.1 mV at the column line (signoff/dev_mismatch.toml, rows cmp_offset_hi and cmp_offset_lo, of which
cmp_offset_hi misses by up to 0.28 mV). The S/H pair's sigma is inside its 2.3 mV share. Summed in root-square,
the window's random terms come to 8.2 mV at the column line against their 8.6 mV budget, and over 30 seeds at
each corner the motion rows hold with at least 45 mV of margin at VOUT (R3-1).

## 5. Bench run times

The times below are wall-clock times of the runs of one `signoff run signoff/column.toml` on this machine, with
all eight cores busy and nothing else running, recorded as a benchmark and not used by any test. The whole run
took 29 min 13 s, of which the spec rows took 26 min 22 s and the four faults 2 min 50 s. The model's fault
reruns model_gain at the three corners, two at a time, and sets the faults' time. `signoff run` of pixel.toml and
sh.toml take under half a minute each. The whole of `.ci/run` on a clean clone with an empty HOME took 27 min 50 s (1670 s), nothing
else running, with the column's spec rows at 24 min 54 s and its faults at 2 min 11 s; its figures were those of
the run above.

After the noise resizing, the drawn photodiode and the tile were added, `.ci/run` on a clean clone with an empty
HOME took 13 min 18 s of wall time on this machine (4,850 s of CPU, user and system), with the column's spec rows
at 580 s and its faults at 101 s, and `signoff run signoff/tile.toml` at 72 s of spec rows, 12 s of DRC and 7 s of
LVS. Its figures were those of the full local run that the README and the datasheet quote. The per-bench times
below are those of the earlier run.

With the slice, the bias taps, the row driver for sixteen pixels and the 1.98 us read, `.ci/run` on a clean clone
with an empty HOME took 29 min 34 s of wall time on this machine with nothing else running (9,350 s of CPU, user
and system), with the column's spec rows at 944 s and the slice's three slice_row runs, side by side, at 504 s.
A first run of the same release beside three other simulations took 28 min 22 s (8,977 s of CPU, the column's
spec rows at 927 s and the slice's at 480 s). Its figures are the ones that the README and the datasheet quote.
CI's CPU has doubled against the 4,470 s before the slice: the slice's rows add about 1,500 s and the column's
rows take longer than before (944 s against 580 s of wall time). On two cores of a machine 2.6 times slower this
would come near 200 minutes, past CI's 120-minute limit; the cost is not yet paid back elsewhere.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| cds_lin (12 levels, 37 reads) | 440 s | 478 s | 459 s |
| diff_static (70 C) | 250 s | 219 s | 207 s |
| diff_long (70 C) | 225 s | 228 s | 211 s |
| motion (one seed of 10) | 215-263 s | 208-305 s | 264-350 s |
| model_gain (block decks and a short read) | 154 s | 140 s | 114 s |
| row | 91 s | 99 s | 90 s |
| wake | 84 s | 104 s | 105 s |
| power | 57 s | - | - |
| pd_leak (70 C) | 45 s | 35 s | 45 s |
| cds_noise | 11 s | 8 s | 9 s |
| ota_loop | 3 s | 3 s | 2 s |
| seq_flow (OpenROAD flow, two cores) | 149 s | - | - |
| seq_bench (Icarus) | 69 s | - | - |
| seq_restart (Icarus) | 27 s | - | - |
| seq_reset (Icarus) | under 1 s | - | - |

cds_lin reads 12 light levels, the least the plan allows, where it read 16 before (1.2 pA steps, now 1.6 pA over
the same span). The 16-level run of the previous landing gave a range of 526 / 414 / 602 mV and an INL of 0.021 /
0.020 / 0.005 % at tt / ss_cold / ff_hot; at 12 levels they read 516 / 405 / 592 mV and 0.027 / 0.024 / 0.013 %.
The range is found on coarser steps and so reads up to one step lower. The change took about 1,000 s of CPU out of
the run, which made room for the model's bench, its fault and the sequencer's flow without lengthening CI. Each
transient run still misses the plan's 2-minute aim for a single run under full load, and each motion seed the
3-minute aim.

## 6. Noise count, amplify settling and the readout repairs (R4-1, R4-2, R4-3, R4-12)

The noise bench was rewritten to count every sampled term once (failures record, entries 32 and 34), the OTA and
the differencing stage were resized for noise, and CMP now falls a tick after AMP. The runs below were made on the
extracted core with `signoff sim`, one bench and corner at a time; none is a full `signoff run`.

The frozen term of cds_noise is the charge on the summing node at the end of autozero, NG V(INN) - G V(CSB) -
(G/2) V(CFB). frozen_tran checks that form with a transient: two seeded white sources of 120 nV/rtHz, in series
with VCM and with VREF_CDS beside their 1 kOhm bench resistors, run through 60 autozero and amplify cycles of one
run (signoff runs a deck as one sample, so the cycles are the samples; each autozero lasts over ten of the loop's
time constants). The spread of VOUT at the end of AMP is compared with the .noise contributions of the same two
resistors, scaled to the sources' density and referred back to one resistor. With 60 samples the spread is known
to about 9 %.

| circuit | transient (uV at VOUT) | .noise, plate form | .noise, V(OUT1) form | run |
|---|---|---|---|---|
| before the resizing | 45.6 | 57.2 (ratio 0.80) | 189.6 (ratio 0.24) | frozen_tran tt |
| this release | 48.8 | 51.2 (ratio 0.95) | 172.9 (ratio 0.28) | frozen_tran tt |

The design review's form of the frozen term (3.015 V(INN) - 2 V(OUT1), with C1 still tracking) gives 554 / 559 /
582 uV at tt / ss_cold / ff_hot in the bench's own configurations, and with its hold2 and amp terms 688 / 688 /
737 uV, against the review's 691 / 690 / 739 uV. The plate form gives 595 / 577 / 662 uV on the same circuit and
477 / 483 / 523 uV on this release.

amp_settle reads a 0.38 V swing in normal mode with AMP held for 3 us, and compares VOUT at CMP with its final
value. Three more runs step FD by +60, 0 and -100 mV; the last drives VOUT under VREF_CDS, and its distance from
the line through the other two shows whether the OTA is still linear there.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| VOUT at CMP less final, before the resizing (uV) | -281 | -593 | -215 | amp_settle |
| VOUT at CMP less final (uV) | -8 | -51 | -20 | amp_settle |
| VOUT at the fall of AMP less final (uV) | 2 | -8 | -10 | amp_settle |
| VOUT at the low step (V), and its distance from the line (uV) | 0.336, 181 | 0.373, 58 | 0.314, 414 | amp_settle |
| ota_loop: phase margin, AZ and AMP (deg) | 101.7, 114.7 | 110.0, 116.9 | 97.5, 108.4 | ota_loop |
| row: failed checks; largest move of VOUT from CMP to the fall of AMP (mV) | 0; 0.017 | 0; 0.018 | 0; 0.020 | row |
| row: static difference at 27 C (mV) | -1.71 | 1.42 | -3.80 | row |
| wake.settle_us | 1.44 | 1.43 | 1.44 | wake |
| diff_static.err_mv (70 C) | 3.05 | 2.94 | 4.98 | diff_static |
| cds_lin.range_mv, inl_pct | 516.6, 0.013 | 404.5, 0.027 | not run | cds_lin |
| pd_leak.idd_na (70 C) | 0.33 | 0.18 | 2.08 | pd_leak |
| power.active_uw | 98.7 | - | - | power |

The OTA stays linear to within 0.5 mV down to 0.31 V at VOUT, below VREF_CDS (0.45 V) at every corner. motion at tt
read no missed or false flag at the nominal run (margins 64.4 and 56.8 mV at VOUT) and over three mismatch seeds
(smallest margins 54.6 and 47.8 mV); the 10-seed rows and the other corners were not run. seq_bench, seq_reset and
seq_restart pass with the new CMP window, and logic_seq reads no timing error at tt. model_gain reads 0.214 % at tt
with the model's recorded noise figure unchanged; it was not run at the other corners, and seq_flow and diff_long
were not run.

## 7. Findings of the drawn core's review (R4)

The review of the drawn core, the model and the logic found thirteen faults. The table gives, for each, the test
or run that shows it now. Runs marked "CI run" are rows of one `signoff run` of the configuration named, made on
this machine on the circuits of that release; R4-7 to R4-9 are still open and stand in signoff/pending, and R4-10,
R4-11 and R4-13 are closed by the slice (section 8).

| id | test or run | figure | run | status |
|---|---|---|---|---|
| R4-1 | cds_noise counts each sampled term once with its own transfer to VOUT and prints the breakdown (section 6, datasheet section 5) | 477 / 482 / 522 uV at tt / ss_cold / ff_hot; no credit taken for correlated samples; the same bench read 595 / 577 / 662 uV on the circuit before the resizing | cds_noise (CI run of signoff/column.toml, extracted core) | met, under the 560 uV goal |
| R4-1 | the frozen term's form checked with a transient over seeded sources | 0.95 of the plate form's .noise figure, 0.28 of the V(OUT1) form's | frozen_tran tt (review) | recorded |
| R4-2 | VOUT at the fall of AMP against its value at CMP, every read of the row bench (the bench fails a move over 0.1 mV) | largest move 0.018 / 0.016 / 0.021 mV over the five reads; CMP now stays high until PD, a tick after AMP falls | row (CI run, extracted core) | met |
| R4-3 | FLAG carries the sequencer's input and 20 fF of wire in the harness, as motion and busy do | 20 fF | reading benches/column_harness.spice | met |
| R4-4 | held values of column 7 of the extracted tile for a 0.5 V step of both neighbours' column lines during S2 (limit 0.5 mV) | 0.014 / 0.009 / 0.012 mV; hold-node coupling to the neighbour 3.8 aF (was 8.24 fF) | crosstalk (CI run of signoff/tile.toml) | met |
| R4-5 | DRC of the tile of sixteen columns, KLayout deck and Magic's full rules, and its planted fault (tap rows 0.30 um short of the edges) | 0 errors; the planted fault gives 30 nsdm.1 and 30 psdm.1 errors | signoff/tile.toml (CI run) | met |
| R4-6 | photodiode drawn in the pixel, DRC and LVS; the bench adds only the light | n+ junction 2.2 x 2.2 um (4.84 um2, 8.8 um) extracted as sky130_fd_pr__diode_pw2nd_05v5 and matched in LVS; dark current 1.41 pA at 70 C (1.47 pA for the former bench junction); P = 12.84 um, bounded by the S/H (12.58 um, m4.1 and m4.2 beside the 9.00 um MIM units); the pixel alone fits 7.93 um (capm.2a) | signoff/pixel.toml and signoff/tile.toml (CI runs); pd_dark and front_dark (review) | met |
| R4-7 | the model's difference read against diff_static at a 3 ms hold at 70 C | not run | - | open |
| R4-8 | mismatch sigmas and the noise total read from the runs' own output | the sigmas now come from each corner's parameter file, but model/gain.py still types them in, and the cds_noise total too (updated by hand to this release's figures) | reading | open |
| R4-9 | a bound on the model's read offset | none yet | - | open |
| R4-10, R4-11, R4-13 | the sixteen-column slice's wake, CI cost and shared RST_B ramp | see section 8 | section 8 | met |
| R4-12 | the frozen term lowered by larger Cs and Cf with a lower excess-noise OTA; VOUT within 0.1 mV of final at CMP; stability | Cs and Cf 2.5 times larger (10 x 25 um units), input pair lvt 80/0.5 at 12 uA, sinks 13/1.5; frozen term 211 / 191 / 236 uV; VOUT -8 / -51 / -20 uV from final at CMP; phase margin 101.7 / 110.0 / 97.5 deg; active power 98.7 uW at tt; three earlier attempts in the failures record, entry 34 | cds_noise, ota_loop, power (CI run); amp_settle (review) | met |

The design review's own form of the frozen term, taken on OUT1 with C1 still tracking, reads 561 / 579 / 590 uV
on this release (a variant of the bench with that form, run once at each corner and not kept), also under the
700 uV limit. The bench takes the charge on the
plates of Cs and Cf, because the switch between OUT1 and Cs carries the loop's noise current, and frozen_tran
supports that form (section 6).

## 8. The sixteen-column slice (R4-10, R4-11, R4-13, R5-1 to R5-6)

The slice (spice/slice.spice) shares one row driver, one bias_ref, the references and the sequencer among sixteen
columns. Its row bench, slice_row, runs in CI at the three corners with columns 13 to 15 whole and the windows of
columns 0 to 12 lumped on the threshold lines (benches/readout_lump.spice). Runs marked "slice run" are the three
`signoff sim signoff/slice.toml slice_row --corner C` runs made on this machine on this release, whose figures are
those of the CI run; the row_line and slice_bias figures were taken before the read gained its 15 wake ticks, and
both benches drive their own timing.

| id | test or run | figure | run | status |
|---|---|---|---|---|
| R4-10 | far column's sink current and VBP after a 12 ms power-down, within 1 % of their awake values, at ss_cold; VBR's drift over the 12 ms at ff_hot and 70 C; power-down current of bias_ref and the sixteen branches at 70 C | sink 0.392 us and VBP 0.343 us (0.374 and 0.333 us with an ideal 2 uA source in the tap's place); drift 0 mV at ss_cold, -0.78 mV at ff_hot; 0.010 nA at ss_cold, 0.264 nA at ff_hot | slice_bias ss_cold, ff_hot (review, schematic bias, extracted S/H) | met |
| R4-10 | slice_wake: the worst full column's CDS output from the PD release to 1 mV of the same light read with the slice held awake | 1.753 / 1.749 / 1.756 us at tt / ss_cold / ff_hot; woken against awake at the sample -0.26 to -0.33, -0.20 to -0.30 and -0.34 to -0.41 mV at VOUT | slice run (extracted pixel and S/H) | met |
| R4-11 | slice_row's cost in CI, with KLU | 6 to 10 min a corner on a loaded 8-core machine; on the same deck KLU took 5 min 40 s against 9 min 53 s with the default solver, with figures within 37 uV at VOUT and 0.003 us of settle_us (tt, before the wake ticks) | slice run; a KLU copy of the deck (review) | met; KLU kept |
| R4-13 | RST_B at the rise of TX in the difference read against the reset PMOS's working level (its 10 pA point), sixteen extracted pixels on the line | working level 1.357 / 1.099 / 1.654 V and 1.273 V at ss, 70 C; RST_B 1.812 / 1.439 / 2.069 V and 1.473 V (slice), 1.649 / 1.277 / 1.889 V and 1.314 V (single column with row_load); the old ramp gave 0.56 V at ss_cold | row_line tt, ss_cold, ff_hot and ss at 70 C (review, extracted pixel) | met |
| R5-1 | FD kick (largest FD - VDD after the reset) in the single column with row_load and in the slice | 18.52 / 18.52, 14.83 / 14.82, 21.29 / 21.27 mV at tt, ss_cold, ff_hot (within 0.02 mV); in pixel_hold 21.1 / 18.0 / 23.5 mV with RST_B at TX 1.61 / 1.28 / 1.88 V | row_line (review); pixel_hold (signoff/pixel.toml) | met, under 25 mV |
| R5-2 | lumping: the victim's VOUT and settle_us, all sixteen columns whole against slice_row, both at nominal | VOUT 0.799898 / 0.800270 / 0.799266 V against 0.799908 / 0.800258 / 0.799418 V (within 0.010 / 0.012 / 0.152 mV); column 14's settle_us 1.7532 / 1.7427 / 1.7559 us against 1.7532 / 1.7429 / 1.7557 us (within 0.001 us) | make slice-full against the slice run (extracted pixel and S/H) | met |
| R5-3 | the awake reference is a later read of the same light in the same deck, the slice's PD held low by the bench from inside the woken read to the end of the reference read; a read after a flush is kept out of the comparison | the reference read agrees with an awake read one frame earlier within 0.12 mV of CDS at ss_cold, the photodiode's lag between two reads | slice run; a copy with both reads awake (review) | met |
| R5-4 | the difference read: every column's line moves 100 mV or more but the victim's, flags exactly on the moved full columns, the victim's error, the largest threshold move at the decision | smallest move 174.6 / 129.9 / 208.8 mV, victim's line 0.07 / 0.13 / 0.10 mV; victim's difference -0.05 / +0.13 / -0.30 mV; moved bits exactly 13 and 15; thresholds move 0.170 / 0.167 / 0.229 mV (three latches firing) | slice run | met |
| R5-5 | the plan's ramp corrected; the starve sized for the lowest ff_hot kick that reaches the working level at ss_cold and at ss, 70 C | W/L = 1.4/20 um, no ramp MIM (failures record, entries 46 to 48) | row_line (review) | met |
| R5-6 | read benches sample VOUT at CMP (difference) or at the fall of AMP (normal) and the motion result at the PD that ends a read; the row bench at 40, 45, 50, 55 and 60 MHz at the three corners | 0 failed checks in all fifteen runs; VOUT moves from CMP to the fall of AMP by at most 0.010 / 0.017 / 0.024 / 0.035 / 0.068 mV at 40 / 45 / 50 / 55 / 60 MHz over the three corners (ss_cold the worst at 60 MHz), against the bench's 0.1 mV | make clock-sweep (extracted core) | met from 40 to 60 MHz |

`make slice-full` ran the slice_row scene with all sixteen columns whole at the three corners (build/slice, one
run a corner, KLU). Every check of slice_row held on every column: errors = 0 at tt, ss_cold and ff_hot, flags
exactly on the fifteen moved columns, the victim's difference -0.05 / +0.14 / -0.37 mV, and the thresholds moved
0.158 / 0.138 / 0.236 mV at the decision with sixteen latches firing (limit 1 mV). The run gave no settle_us,
which is a miss of that run: the woken read of columns 0 to 3, the four dimmest (1.0 to 1.6 pA a 1 ms frame), ends
1.31 to 2.75 mV (tt), 1.01 to 1.70 mV (ss_cold) and 1.34 to 3.30 mV (ff_hot) from their awake read, and the
difference falls steadily with the column's light, to within 0.5 mV from column 6 on. Columns 4 to 15 settle in
1.69 to 1.76 us. The woken read is the second read after the flush and the awake read the third, so the
photodiode's lag after the flush, largest at low light (D8 in section 1), differs between them; the slice_row scene
keeps its whole columns at 3.6 to 4.0 pA, where this is under 0.4 mV. This reading of the cause was not checked by
a run with more conditioning reads. The slice's supply current over the woken read R2 was 896 / 882 / 905 uA at
tt / ss_cold / ff_hot (1.61 mW at tt for sixteen columns), and in power-down, 10 to 18 us after R1's PD, 7.6 /
6.5 / 22.7 nA at 27 / 0 / 70 C; that window still holds the caps' last settling, and pd_leak takes its own window
50 to 100 us after the PD.

`make slice-fpn` ran the sixteen whole columns at tt under three fixed mismatch seeds (`--samples 3`, build/slice/fpn),
with the same light on every column and a normal read at two levels (about 45 and 185 mV of COL). Each column's
offset is its CDS output referred to the column line less the swing on its own line, so the pixel's spread stays
out. The sigma over the sixteen columns of each draw was 2.31 / 2.16 / 1.55 mV at the low level and 2.31 / 2.18 /
1.56 mV at the high one; pooled over the three draws (45 degrees of freedom) the column FPN is 2.04 and 2.04 mV
rms at COL, with a spread of about 0.21 mV (one sigma) that this sample size allows. The model's figure at tt, from
the S/H pair's offset alone, is 2.16 mV rms (datasheet, section 7.3), inside that spread. The model is to be
fitted to this run at the next step.
