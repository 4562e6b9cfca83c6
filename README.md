# coeval-column

coeval-column is the column readout IP of an always-on motion-wake image sensor on SKY130 (sky130A, 1.8 V
devices). One pixel column reads either a correlated double sample (reset minus signal) or a frame-to-frame
difference, flags motion with a window comparator, and powers down between rows. The floating diffusion (FD) of
each pixel is the frame buffer: in difference mode the old value on FD is sampled first, FD is then reset and read
as usual, and the two hold capacitors are subtracted. The IP goes into a battery camera whose main imager sleeps
until this array sees something move.

Every block is at transistor level in ngspice on the kit's devices, and a SystemVerilog sequencer runs the reads,
co-simulated through d_cosim and Verilator.

## 1. Block diagram

The blocks below are connected as in `spice/column.spice`.

```
 IBIAS ─► col_bias ── VBN VBNC VBP VBPC (PD turns every bias off) ─────────┬──────────────┬──────────┐
                                                                           │              │          │
 bench photodiode ─► pixel (4T) ─ COL ─┬─ rows_load (127 off rows, wire C)  │              │          │
   (I_ph + C_PD)   TX RST_B SEL        ├─ col_sink (cascoded NMOS, 4 uA) ───┘              │          │
        ▲                              └─► sh: TG ─ C1 ─ PMOS follower ─► OUT1 ─┐           │          │
     row_drv                               S1  TG ─ C2 ─ PMOS follower ─► OUT2 ─┴► sc_diff (Cs=2Cf, OTA) ─► VOUT
        ▲                                  S2                         AZ AMP MODE  VCM VREF_CDS VREF_DIF │
 rtl/seq.sv (d_cosim) ─► kit buffers ─► PD SEL TX RST_B S1 S2 AZ AMP CMP MODE       window: 2 StrongARM ─► FLAG
        ▲                                                                           VTH_HI, VTH_LO        │
        └───────────────────────────────── FLAG ◄─────────────────────────────────────────────────────────┘
```

The differencing stage gives VOUT = VREF + 2 (V(OUT1) - V(OUT2)). In normal mode VREF is VREF_CDS (0.45 V) and
VOUT rises with light. In difference mode VREF is VREF_DIF (0.8 V), and the window flags motion when the
difference passes +-35 mV at the column line (thresholds VREF_DIF +- 35 mV x 1.967).

## 2. Results

The table below gives the figures of one `signoff run signoff/column.toml`, the CI run on a clean clone. Every
figure comes from the schematic (transistor-level netlists from xschem, no layout yet). Hold rows run at 70 C at
each corner and motion over 10 fixed mismatch seeds. The rows are those of the specification, with their limits
in `signoff/column.limits.toml`.

| row | figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| cds_range | cds_lin.range_mv (mV) | >= 250 | 586 | 469 | 644 | met |
| cds_inl | cds_lin.inl_pct (% of 250 mV) | <= 1.0 | 0.07 | 0.03 | 0.04 | met |
| diff_static | diff_static.err_mv (mV, 1 ms, 70 C) | <= 20 | 5.6 | 2.5 | 2.1 | met |
| cds_noise | cds_noise.vn_uv (uV rms, estimate) | <= 700 | 574 | 567 | 632 | met on the schematic; the specification asks for the extracted core |
| motion_set | motion.missed (reads, 10 seeds) | 0 | 0 | 0 | 0 | met |
| motion_clear | motion.false_flags (reads, 10 seeds) | 0 | 0 | 0 | 0 | met |
| wake_settle | wake.settle_us (us) | <= 2.0 | 1.49 | 1.47 | 1.51 | met |
| active_power | power.active_uw (uW) | <= 300 | 74.2 | - | - | met |
| function_tt, function | row.errors (checks) | 0 | 0 | 0 | 0 | met |
| ota_stability | ota_loop.pm_deg (deg, worse loop) | >= 60 | 91.7 | 93.7 | 89.7 | met |
| seq_restart (project row) | seq_restart.failures (checks) | 0 | 0 | - | - | met |
| diff_static_10ms (stretch) | diff_long.err_mv (mV, 10 ms, 70 C) | <= 20 | 16.9 | 5.6 | 44.4 | missed at ff_hot |
| pd_current (stretch) | pd_leak.idd_na (nA, 70 C) | <= 20 | 0.28 | 0.13 | 2.0 | met |
| model_gain | model_gain.err_pct | <= 2.0 | - | - | - | not built yet |
| seq_bench, seq_reset, seq_slack_*, seq_route | sequencer bench, reset test, flow | - | - | - | - | not built yet |

The verdict of that run is SIGNOFF OPEN: every row that fails is on the pending list. The model and the
sequencer's own bench, reset test and flow are not built yet; the drawn pixel and S/H come before them.

What is not met, and every part of the specification not built yet, stands in `signoff/pending`, which CI
prints. The design-review findings and their runs are in `doc/review.md`; design failures and their fixes are in
`doc/failures.md`.

## 3. Use

Two commands do everything on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make` | builds the leaf netlists and the co-simulation library, then runs one row read in both modes at tt and prints the CDS value (`cds_mv`), the static and moving differences (`diff_*_mv`) and the motion flags (`flag_*`) |
| `make test` | the test command: builds everything from source, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and runs the pytest suite |

`.ci/run` installs what CI uses and calls `make test`.

## 4. Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It judges every
figure against the specification's locked limits at each corner. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. The project
writes no check of its own for what `signoff` checks.

Also used: ngspice 45 (with d_cosim), xschem, Verilator, Icarus Verilog, GNU make, Python 3 with numpy and pytest,
and the sky130A kit under `$PDK_ROOT`.

## 5. Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: pixel, row_drv, col_sink, col_bias, rows_load, sh, ota, tgate, strongarm (schematic and symbol) |
| `spice/` | SPICE above the leaves: sc_diff, window, column |
| `rtl/` | seq.sv (sequencer), seq_cosim.v (d_cosim top), rtl.mk |
| `benches/` | one ngspice deck per bench, the bench harness, the photodiode bench model, `post/` measurement scripts |
| `signoff/` | column.toml, column.limits.toml (locked copy), pending |
| `tests/` | pytest of the measurement scripts, `seq/` (restart-rule bench), `faults/` (planted faults) |
| `doc/` | design-review record, review table, failures |
