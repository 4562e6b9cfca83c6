# Design-review table

The design review of the plan found eleven faults (D1 to D11) and a second review found two more in the
sequencer's rule (R2-1, R2-2); the findings and their fixes are kept in the design-review record (section 1, Result). This table gives,
for each, the test or run that shows it, its figure, the run that made it and its status. All figures come from
the schematic. A run named `BENCH CORNER` is `signoff sim signoff/column.toml BENCH --corner CORNER` (with
`--at temp=70` where the corner is marked 70 C); its deck is `benches/BENCH.spice`.

## 1. Findings

The table lists each finding with the run that shows it. Runs marked "review" are outside CI (`make review`
repeats them); the others are rows of `signoff run`.

| id | test or run | figure | run | status |
|---|---|---|---|---|
| D1 | S/H buffer slope over COL 0.25 V to reset + 50 mV, and the load's top margin (limit 1 %, 100 mV) | slope varies 0.10 / 0.14 / 0.17 %; margin 413 / 294 / 555 mV at tt / ss_cold / ff_hot | chain_sh tt, ss_cold, ff_hot (review) | met |
| D1 | cds_lin at ss_cold | range 469 mV, INL 0.03 % | cds_lin ss_cold | met |
| D2 | diff_static, dark level, tt at 70 C, gmin 1e-12 / 1e-14 / 1e-16 / 1e-18 (two smallest within 0.5 mV) | -48.7 / 1.63 / 2.11 / 2.04 mV | benches/review/gmin_sweep.sh (review) | met: 0.07 mV apart |
| D3 | V(FD) - VDD 50 ns after reset (allocation 25 mV) | 20.6 / 14.7 / 26.0 mV at tt / ss_cold / ff_hot | front_read tt, ss_cold, ff_hot (review; at ff_hot the dark level only, the run stalled at the next light level) | miss at ff_hot by 1 mV; diff_static holds (below) |
| D3 | diff_static, dark level, 70 C | 2.1 mV at tt | diff_static tt 70 C (gmin_sweep.sh, gmin 1e-16) | met |
| D4 | FD held 1 ms at 70 C from VDD - 20 mV, - 0.3 V, - 0.6 V | drift -2.03 / -0.20 / -0.19 mV; TX n+ junction -71.3 fA at each level, reset p+ junction +25.7 / +65.6 / +65.7 fA, reset channel +0.7 / +1.4 / +1.5 fA, TX channel under 0.01 fA; C_FD 21.7 fF | front_hold tt 70 C (review) | met: one-sided 71 fA on 21.7 fF is 3.3 mV per ms, inside the 3.5 mV share |
| D5 | motion judgement on synthetic records: a static pixel drifting 30 mV counts as a false flag; swapped, missing, duplicate or garbled records fail | 15 tests pass | tests/test_motion.py (pytest) | met |
| D5 | motion at ff_hot with +-20 and +-50 mV reads, margins to each threshold | reads of -14, +19, -48 and +46 mV on the column: VOUT over VTH_HI -95 / -30 / -161 / +25 mV, under VTH_LO -43 / -108 / +23 / -163 mV; flags 0 / 0 / 1 / 1 | motion ff_hot extra=1, nominal (review) | met: each edge flips between 20 and 50 mV |
| D6 | row with 1 ns of extra skew on AMP, and on S2 and AZ (VOUT moves <= 0.5 mV, no flag changes) | chain error (VOUT less VREF + 1.967 x the column difference) moved by at most 0.34 mV (AMP late) and 0.50 mV (S2 and AZ late) over the five reads; raw VOUT by at most 0.64 and 0.69 mV, the rest being the column level itself; no flag changed | row ff_hot, baseline and skew_amp=1n, skew_s2az=1n (review) | met, at the 0.5 mV bound |
| D7 | first difference reads after power-up at mid light (5 pA), photodiode forward-biased at the DC start (-0.09 V), with the flush and without it | error of the first read whose old value came from a transfer, then of the next: 3.9 and 1.2 mV with the flush; -224.5 and -327.5 mV without it | flush_first tt (review); without the flush, the same run on a copy with the planted sequencer fault (flush one frame short, so no flush after power-up) | met: the flush removes the error |
| D8 | cds_lin at tt with 1 and with 8 preconditioning frames | range 586 / 590 mV, INL 0.07 / 0.10 % with 1 / 8 preconditioning frames; swing of the dark level 7.9 / 1.9 mV, so the lag after the flush is about 6 mV at dark and under 0.5 mV from the second level up | cds_lin tt (CI run) and cds_lin tt nprecond=8 (review) | recorded; INL holds either way |
| D9 | 128 rows in 7.8 us slots (390 clocks), frames of about 1 ms | the restart bench reads 128 rows a frame in 7.8 us slots; the 1.0 ms hold assertion comes with the sequencer's own bench | seq_restart | partly: no hold-time assertion yet |
| D10 | phase margin of both feedback configurations (limit 60 deg) | AZ 91.7 / 93.7 / 89.7 deg, AMP 94.3 / 94.9 / 92.1 deg at tt / ss_cold / ff_hot | ota_loop | met |
| D11 | photodiode alone at 70 C, drop after 1 ms and 10 ms of dark | 52.0 / 516 mV at tt, 44.7 / 445 mV at ss_cold, 60.9 / 604 mV at ff_hot | front_dark tt, ss_cold, ff_hot 70 C (review) | booked: 1 ms frames keep 0.4 V of swing; 10 ms holds lose the top of the range |
| D11 | diff_long at 70 C (stretch) | 16.9 / 5.6 / 44.4 mV at tt / ss_cold / ff_hot | diff_long 70 C | missed at ff_hot (stretch) |
| R2-1 | flush of a whole frame and a two-frame mask after each restart, 128 independent rows | 0 failed of 32201 checks | seq_restart | met |
| R2-2 | 10 ms hold with the clock running, restart after a 2 ms clock stop | included above | seq_restart | met |


## 2. Bench run times

The times below are wall-clock times of single `signoff sim` runs on this machine (8 cores shared with other
work), recorded as a benchmark and not used by any test.

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| cds_lin (16 levels, 49 reads) | 216 s | 217 s | 227 s |
| diff_static (70 C) | 69 s | 71 s | 74 s |
| diff_long (70 C) | 76 s | 73 s | 77 s |
| motion (one seed of 10) | 78-83 s | 80-92 s | 73-81 s |
| row | 30 s | 39 s | 30 s |
| wake | 30 s | 40 s | 35 s |
| power | 17 s | - | - |
| pd_leak (70 C) | 12 s | 12 s | 13 s |
| cds_noise | 3 s | 2 s | 2 s |
| ota_loop | 1 s | 1 s | 1 s |
| seq_restart (Icarus) | 12 s | - | - |
| cds_lin, nprecond=8 (review) | 692 s | - | - |

They come from a CI run on a clean clone (`bash .ci/run`, 8 min 53 s in all, SIGNOFF OPEN; the last CI run took
7 min 53 s), taken from each
run's deck and log times. cds_lin misses the 2-minute aim for one transient run; every other run meets it, and
each motion seed stays under 3 minutes.
