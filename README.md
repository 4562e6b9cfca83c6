# coeval-column

coeval-column is the column readout IP of an always-on motion-wake image sensor on SKY130 (sky130A, 1.8 V
devices). One pixel column reads either a correlated double sample (reset minus signal) or a frame-to-frame
difference, flags motion with a window comparator, and powers down between rows. The floating diffusion (FD) of
each pixel is the frame buffer: in difference mode the old value on FD is sampled first, FD is then reset and read
as usual, and the two hold capacitors are subtracted. The IP goes into a battery camera whose main imager sleeps
until this array sees something move.

Every block is at transistor level in ngspice on the kit's devices, and a SystemVerilog sequencer runs the reads,
co-simulated through d_cosim and Verilator. The pixel and the dual sample-and-hold are drawn in Magic at a column
pitch of 12.84 um, and every column bench simulates their extracted layouts. A Python model of the column
(`model/column.py`), fitted from block runs at each corner, predicts the fixed-pattern noise, the detection rate
and the longest frame interval over long frame records. Sixteen columns form a slice that shares one row driver,
one bias reference, the references and the sequencer, and the slice is signed off at transistor level on a
configuration of its own. The datasheet is `doc/datasheet.md`.

## 1. Block diagram

The blocks below are connected as in `spice/column.spice`. Everything under one pixel column (pixel, column
line, sink, bias branch, S/H, differencing stage, window and their control buffers) is the cell column_unit. The
single column adds its own row driver, bias_ref and row_load, the load that the other fifteen pixels of a slice
row put on the row lines, so that every column bench sees the slice's RST_B ramp.

```
 IBIAS ─► bias_ref ── VBR (held through PD) ─► tap ─► col_bias ── VBN VBNC VBP VBPC (PD turns them off) ─┐
                                                                                                      │
 bench light I_ph ─► pixel (4T) ─ COL ─┬─ rows_load (127 off rows, wire C)                             │
   (n+ photodiode) TX RST_B SEL        ├─ col_sink (cascoded NMOS, 4 uA) ◄─────────────────────────────┤
        ▲                              └─► sh: TG ─ C1 ─ PMOS follower ─► OUT1 ─┐                      │
  row_drv + row_load                       S1  TG ─ C2 ─ PMOS follower ─► OUT2 ─┴► sc_diff (Cs=2Cf, OTA) ─► VOUT
        ▲                                  S2                         AZ AMP MODE  VCM VREF_CDS VREF_DIF │
 rtl/seq.sv (d_cosim) ─► kit buffers ─► PD SEL TX RST_B S1 S2 AZ AMP CMP MODE       window: 2 StrongARM ─► FLAG
        ▲                                                                           VTH_HI, VTH_LO        │
        └────────────────────────── flag[15:0] ─► moved[15:0], wake ◄────────────────────────────────────┘
```

Each column's col_bias takes its 2 uA from its own PMOS tap on the gate line VBR, which bias_ref sets from the
bench current. Power-down turns every bias off except VBR, which bias_ref holds on its gate capacitance and a MIM,
so that the taps carry their current as soon as a column wakes; one bias_ref serves the sixteen columns of a slice.

The differencing stage gives VOUT = VREF + 2 (V(OUT1) - V(OUT2)). In normal mode VREF is VREF_CDS (0.45 V) and
VOUT rises with light. In difference mode VREF is VREF_DIF (0.8 V), and the window flags motion when the
difference passes +-35 mV at the column line (thresholds VREF_DIF +- 35 mV x 1.967).

Sixteen columns side by side form a slice (`spice/slice.spice`): sixteen column_unit cells on one row driver, one
bias_ref, one set of references and thresholds, and one sequencer. The shared parts sit at the left edge of the
array and drive lines that run over the sixteen pitches (205 um).

```
 sequencer ─► SEL TX RST_B ─► row_drv ─► row lines over 16 pixels ─────────────────────────────────┐
           ─► S1 S2 AZ AMP CMP MODE PD ─► kit buffer in each column ────────────────────────────┐  │
 IBIAS ─► bias_ref ─► VBR ─► tap in each column                                                  │  │
 VCM VREF_CDS VREF_DIF VTH_HI VTH_LO ─ 1 kOhm ─┬─ one MIM each ─► every column                    │  │
                                               │                                                 ▼  ▼
                                   column_unit 0   column_unit 1   ...   column_unit 15  (FLAG 0..15 ─► flag[15:0])
```

The sequencer reports each column's FLAG at the last read (moved[15:0], after the flush and mask rule; a normal
read clears it) and their OR (wake). Each read begins with 15 ticks (0.30 us) in which the row is selected and the
biases settle, so that a read woken from power-down matches a read of an awake slice.

## 2. Results

The table below gives the figures of one `signoff run signoff/column.toml` on this machine, the run that CI makes
(`.ci/run` on a clean clone, on this release).
Every figure comes from transistor-level netlists: the pixel and the S/H are their extracted layouts
(capacitance only) and every other block is its xschem schematic, marked "extracted core" below. signoff's own
table calls these rows "met on the schematic", since most blocks are schematics; the pixel and S/H netlists that it
simulates are their extractions. Hold rows run at 70 C at each corner and motion over 10 fixed mismatch seeds. The rows are those of the specification, with their
limits in `signoff/column.limits.toml`.

| row | figure | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|---|
| cds_range | cds_lin.range_mv (mV) | >= 250 | 517 | 407 | 592 | extracted core | met |
| cds_inl | cds_lin.inl_pct (% of 250 mV) | <= 1.0 | 0.015 | 0.013 | 0.015 | extracted core | met |
| diff_static | diff_static.err_mv (mV, 1 ms, 70 C) | <= 20 | 2.1 | 1.6 | 3.0 | extracted core | met |
| cds_noise | cds_noise.vn_uv (uV rms, estimate from .noise, each sampled term once) | <= 700 | 523 | 517 | 582 | extracted core | met |
| motion_set | motion.missed (reads, 10 seeds) | 0 | 0 | 0 | 0 | extracted core | met |
| motion_clear | motion.false_flags (reads, 10 seeds) | 0 | 0 | 0 | 0 | extracted core | met |
| wake_settle | wake.settle_us (us) | <= 2.0 | 1.75 | 1.74 | 1.74 | extracted core | met |
| active_power | power.active_uw (uW) | <= 300 | 118.9 | - | - | extracted core | met |
| function_tt, function | row.errors (checks) | 0 | 0 | 0 | 0 | extracted core | met |
| ota_stability | ota_loop.pm_deg (deg, worse loop) | >= 60 | 101.7 | 110.0 | 97.5 | schematic | met |
| seq_restart (project row) | seq_restart.failures (checks) | 0 | 0 | - | - | RTL (Icarus) | met |
| diff_static_10ms (stretch) | diff_long.err_mv (mV, 10 ms, 70 C) | <= 20 | 8.8 | 3.2 | 16.3 | extracted core | met |
| pd_current (stretch) | pd_leak.idd_na (nA, 70 C) | <= 20 | 0.42 | 0.21 | 3.09 | extracted core | met |
| model_gain | model_gain.err_pct (%) | <= 2.0 | 0.183 | 0.108 | 0.244 | model against extracted core | met |
| seq_bench | seq_bench.failures (checks) | 0 | 0 | - | - | RTL (Icarus) | met |
| seq_reset | seq_reset.unknown_outputs | 0 | 0 | - | - | RTL (Icarus) | met |
| seq_slack_slow | seq_flow.slack_slow_ns (ns, 5 % derate) | >= 0 | 0.944 | - | - | routed layout (OpenROAD flow, sky130hd) | met |
| seq_slack_fast | seq_flow.slack_fast_ns (ns, 5 % derate) | >= 0 | 0.132 | - | - | routed layout (OpenROAD flow, sky130hd) | met |
| seq_route | seq_flow.violations | 0 | 0 | - | - | routed layout (OpenROAD flow, sky130hd) | met |

The sequencer's rows have no process corner: the bench and the reset test run once in Icarus, and the flow
times its own slow and fast Liberty corners (ss 100 C 1.60 V and ff -40 C 1.95 V, which bound the
specification's range). The verdict of that run is SIGNOFF PASS, and its four planted faults are caught (the S/H
followers on regular-Vt devices, a follower's n-well tied to VDD in the S/H layout, the sequencer's flush one
frame short, and the differencing stage's two NMOS bias pins swapped in the column, which the model's row
catches). The tile's configuration catches a fifth, the S/H's tap rows stopping short of the cell edges, in
its DRC.

The slice has a configuration of its own, `signoff/slice.toml`, of kind models, which includes the locked
`signoff/slice.limits.toml` and lists the column's leaf cells with the pixel's and the S/H's layouts. Its bench,
slice_row, wakes the slice from power-down and makes a normal read and a difference read with a different light
in every column. Columns 13 to 15 are whole, at the far end of the row lines, and column 14 is a static victim
between two moving neighbours. Columns 0 to 12 keep their pixel, sink, S/H and differencing stage with their own
light, and lump only their window on the threshold lines. In the difference read every column but the victim
moves by 129 mV or more of its column line. The wake's reference is a later read of the same light, in the same
deck, with the slice held awake. The figures below come from that run's extracted core, and it ends SIGNOFF PASS.

| row | figure | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|---|
| slice_function_tt, slice_function | slice_row.errors (checks) | 0 | 0 | 0 | 0 | extracted core | met |
| slice_wake | slice_row.settle_us (us, worst full column) | <= 2.0 | 1.753 | 1.749 | 1.756 | extracted core | met |

All sixteen columns whole (`make slice-full`, outside CI) pass every check of slice_row on every column and agree
with slice_row's victim within 0.15 mV and 0.001 us, which validates the lumping; that run gives no settle_us,
since the four dimmest columns' woken reads end 1.0 to 3.3 mV from their awake reads, a miss recorded in
`doc/review.md`, section 8. Sixteen columns draw about 0.90 mA awake (1.61 mW at tt) and 7 to 23 nA in
power-down. The sequencer runs from 40 to 60 MHz. The layout coupling between columns is not in the slice's runs,
since each cell is extracted alone; the tile's crosstalk row below covers it.

The drawn cells have configurations of their own, of kind analog. Each lists its one cell, checks it with the
kit's KLayout deck and Magic's full rules, matches it in LVS and judges its row on the extracted netlist at the
three corners. A tile of sixteen columns (a row of sixteen pixels over sixteen S/H cells, placed by
`layout/tile.tcl`) has a configuration of the same kind, which takes the S/H's locked limits: its row is the
S/H's range on the inner column 7 with every other column's line driven, and a row of the project's own bounds the
crosstalk into a held value from a 0.5 V step of both neighbours' column lines during S2. All three end SIGNOFF
PASS. Every figure below comes from the extracted layouts.

| configuration | row | limit | tt | ss_cold | ff_hot | area |
|---|---|---|---|---|---|---|
| signoff/pixel.toml | pixel_hold.err_mv (mV, 1 ms, 70 C) | <= 20 | 4.40 | 4.33 | 3.60 | 12.84 x 12.84 um (164.9 um2) |
| signoff/sh.toml | sh_lin.range_mv (mV) | >= 250 | 544 | 316 | 757 | 12.84 x 169.73 um (2179.3 um2) |
| signoff/tile.toml | sh_lin.range_mv (mV), column 7 | >= 250 | 544 | 317 | 757 | 205.44 x 182.57 um (37,507 um2) |
| signoff/tile.toml | crosstalk.held_mv (mV, project row) | <= 0.5 | 0.014 | 0.009 | 0.012 | |

The column pitch P is 12.84 um. The S/H is the wider cell and bounds it: its floorplan closes at 12.58 um, where
its 9.00 um wide MIM units and, on each side, a metal4 shield, a hold track and half of the shared VSS edge guard
at the metal4 minimum width and space (m4.1, m4.2) fill the width. The pixel alone would fit 7.93 um (capm.2a
between its two MIMs). Its photodiode is drawn: an n+ junction on the substrate, 2.2 x 2.2 um, on TX's source,
extracted as sky130_fd_pr__diode_pw2nd_05v5 and matched in LVS; the benches add only the light current. The S/H's
edges carry a VSS guard shared with the neighbour and its tap rows run from edge to edge, so that sixteen columns
tile. C1 and C2 are two units each in one stack along the column (dummy, A, B, B, A, dummy), and the followers,
loads and switches are mirrored about the column's axis. The pictures below come from `make pictures`
(layout/picture.py, KLayout).

| pixel | S/H (column line at the top, outputs at the bottom) |
|---|---|
| ![pixel layout](layout/pixel.png) | ![S/H layout](layout/sh.png) |

The tile of sixteen columns:

![tile layout](layout/tile.png)

What is not met, and every part of the specification not built yet, stands in `signoff/pending`, which CI
prints: three open findings of the review on the model, and a review deck (logic_seq) that still spaces its reads
2 us apart, shorter than the 1.98 us read. The datasheet
(`doc/datasheet.md`) gives the pins, the timing, the area and the model's predictions. The design-review findings,
the corner crossings and the mismatch runs are in `doc/review.md`; design failures and their fixes are in
`doc/failures.md`.

## 3. Use

Two commands do everything on a fresh machine of this kind:

| command | what it does |
|---|---|
| `make` | builds the leaf netlists and the co-simulation library, then runs one row read in both modes at tt and prints the CDS value (`cds_mv`), the static and moving differences (`diff_*_mv`) and the motion flags (`flag_*`) |
| `make test` | the test command: builds everything from source (netlists, layouts, co-simulation library, the Python environment), runs `signoff run` on each configuration in `signoff/` (column, pixel, sh, slice, tile), prints `signoff/pending` and runs the pytest suite |

`.ci/run` installs what CI uses and calls `make test`. Runs outside CI are make targets whose figures are
recorded in `doc/review.md` or `doc/datasheet.md`:

| command | what it does |
|---|---|
| `make review` | the design-review runs |
| `make crossings` | the corner crossings |
| `make mismatch` | the comparator's offset over 30 seeds |
| `make model-params` | runs model_gain at the three corners and copies each fit to `model/params/CORNER.json` |
| `make records` | the model's long records (fixed-pattern noise, detection probability, hold error) into `build/records/` |
| `make plots` | the datasheet's plots in `doc/`, from the last `signoff run` and the records (needs matplotlib 3.11.2) |
| `make flow` | the sequencer's OpenROAD flow alone, in `build/flow/seq` |
| `make slice-full` | the slice_row scene on all sixteen columns whole, at the three corners, in `build/slice/` |
| `make slice-fpn` | the sixteen whole columns at tt under fixed mismatch seeds (`FPN_SAMPLES`, default 4): column FPN at two light levels |
| `make clock-sweep` | the row bench with the sequencer's clock at 40, 45, 50, 55 and 60 MHz at the three corners, in `build/clock/` |

## 4. Tools

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It judges every
figure against the specification's locked limits at each corner. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. The project
writes no check of its own for what `signoff` checks.

Also used: ngspice 45 (with d_cosim), xschem, Magic, netgen, KLayout, Verilator, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts (under `$FLOW_HOME`) and Yosys, GNU make, Python 3 with numpy, scipy and pytest (matplotlib
for the plots), and the sky130A kit under `$PDK_ROOT`. `make` installs the pinned Python packages
(`requirements.txt`) into a virtual environment under `build/venv`, since a distribution's own Python refuses
`pip install` outside one, and every recipe runs the model and the tests from it.

## 5. Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: pixel, row_drv, row_load, col_sink, col_bias, bias_ref, rows_load, sh, ota, tgate, strongarm (schematic and symbol) |
| `spice/` | SPICE above the leaves: sc_diff, window, column (column_unit, and the single column), slice (sixteen column_unit cells on the shared parts), and tile (the LVS schematic of sixteen drawn columns) |
| `rtl/` | seq.sv (sequencer), seq_cosim.v (d_cosim top), rtl.mk |
| `layout/` | pixel.tcl and sh.tcl (Magic), tile.tcl (sixteen columns placed from them), picture.py and the pictures |
| `benches/` | one ngspice deck per bench, the bench harnesses (read_harness shared by the column and the slice, column, slice and tile), the slice's lumped readout (readout_lump), the photodiode's light current, `post/` measurement scripts, `review/` scripts, `model/` the model's block decks |
| `model/` | column.py (the model), gain.py (the model_gain bench), records.py (long records), params/ (fitted parameters, generated by `make model-params`) |
| `flow/` | the sequencer's OpenROAD flow: config.mk, constraint.sdc, run.sh |
| `signoff/` | column.toml, pixel.toml, sh.toml, slice.toml, tile.toml and the locked limits copies, dev_*.toml (crossings and mismatch, outside CI), pending |
| `tests/` | pytest of the measurement scripts and the model, `seq/` (restart-rule bench, self-checking bench, reset test), `faults/` (planted faults) |
| `doc/` | datasheet and its plots (plots.py), design-review record, review table, failures |
