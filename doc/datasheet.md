# coeval-column datasheet

coeval-column is the column readout of an always-on motion-wake image sensor on SKY130 (sky130A, 1.8 V devices).
One column serves 128 rows of four-transistor pixels. It reads either a correlated double sample (CDS, reset
minus signal) or the difference between two frames, flags motion with a window comparator, and powers down
between rows. The floating diffusion (FD) of each pixel is the frame buffer: in difference mode the old value on
FD is sampled first, FD is then reset and read as usual, and the two hold capacitors are subtracted. The IP goes
into a battery camera whose main imager sleeps until this array sees something move.

Every level in this datasheet is referred to the column line (COL) unless it is marked as an output level. Every
figure names the run that made it and says where it comes from:

| source | meaning |
|---|---|
| extracted core | transistor level in ngspice, with the pixel and the S/H from their extracted layouts (capacitance only) and every other block from its xschem schematic |
| schematic | transistor level in ngspice, every block from its xschem schematic |
| model | the Python model (model/column.py), with its parameters fitted from block runs at the same corner |
| RTL, flow | the sequencer in Icarus Verilog, or routed by the stock OpenROAD flow |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V,
70 C, resistors and capacitors low).

## 1. Description

The column contains these blocks, each at transistor level on the kit's devices.

| block | contents |
|---|---|
| pixel | n+ photodiode on the substrate (2.2 x 2.2 um) with a 3.25 x 3.25 um MIM on its node (C_PD about 31 fF in all at tt), an NMOS transfer gate (TX), a 3 x 3 um MIM on FD (C_FD about 25 fF in all at tt), long-channel PMOS hard reset to VDD, NMOS source follower and row select |
| row_drv | drivers of SEL, TX and RST_B for the sixteen pixels of a slice row; RST_B rises as a ramp, a W/L = 1.4/20 um starve PMOS charging the line's own load, so that the reset PMOS's channel charge returns to VDD |
| row_load | the row-line load of the slice's other fifteen pixels (their SEL, TX and RST_B gates and fifteen pitches of metal), so that the single column's RST_B ramps as the slice's does |
| bias_ref, tap | the reference that sets the gate line VBR from the 2 uA bench current, and the column's PMOS tap (3/3) on VBR that feeds col_bias its 2 uA; bias_ref holds VBR on its gates and a 1 pF MIM through power-down, and one bias_ref serves a slice of sixteen columns |
| col_sink, col_bias | cascoded 4 uA NMOS column sink and the bias generator, mirrored from the tap's current; power-down takes every bias except VBR to its off rail |
| rows_load | the 127 idle rows on COL |
| sh | dual sample-and-hold: two transmission gates, C1 = C2 = 0.5 pF MIM (common-centroid), two PMOS lvt source followers in their own n-wells |
| sc_diff | switched-capacitor differencing stage, Cs = 2 Cf, around a folded-cascode OTA: VOUT = VREF + 2 (V(OUT1) - V(OUT2)) |
| window | two StrongARM latches against VTH_HI and VTH_LO and an OR of their decisions (FLAG) |
| seq | the row-read sequencer (rtl/seq.sv), 50 MHz clock |

## 2. Pins

The analog column (spice/column.spice) has the pins below. Controls arrive at logic level and pass through kit
standard-cell buffers.

| pin | direction | function | level |
|---|---|---|---|
| VDD, VSS | supply | supply and ground | 1.62 to 1.98 V |
| IBIAS | input | bias reference current, into the pin | 2 uA |
| PDN | analog | photodiode node of the active pixel | - |
| COL | analog | column line, for probing | 0.25 V to COL at reset |
| PD | input | power-down, high between reads | logic |
| SEL_I, TX_I, RST_I | input | row select, transfer and reset (active low) of the active row | logic |
| S1, S2 | input | sample-and-hold switches of C1 and C2 | logic |
| AZ, AMP | input | autozero and amplify phases of the differencing stage | logic |
| CMP | input | comparator clock | logic |
| MODE | input | 0 normal (CDS), 1 difference | logic |
| VCM | input | OTA common mode | 0.6 V |
| VREF_CDS | input | output reference in normal mode | 0.45 V |
| VREF_DIF | input | output reference in difference mode | 0.8 V |
| VTH_HI, VTH_LO | input | window thresholds | VREF_DIF +- 35 mV x 1.967 (0.869 V, 0.731 V) |
| VOUT | output | CDS or difference output | 0.35 to 1.25 V |
| FLAG | output | motion: VOUT above VTH_HI or below VTH_LO at the last CMP | logic |

The sequencer (rtl/seq.sv) has the pins below. Its outputs drive the column's control inputs of the same names.

| pin | direction | function |
|---|---|---|
| clk | input | 50 MHz clock; it may be stopped between reads |
| rst_n | input | asynchronous reset, active low |
| start | input | starts a row read when the sequencer is idle |
| mode | input | read mode, taken at start |
| frame | input | first row of a frame, taken at start |
| restart | input | starts the flush and mask rule again |
| flag[15:0] | input | FLAG from the window comparator of each column (bit i from column i) |
| pd, sel, rst_b, tx, s1, s2, az, amp, cmp | output | column controls |
| mode_q | output | mode of the read in progress |
| moved[15:0] | output | FLAG of each column at the last read, taken as AMP ends; a normal read, a masked read and a restart clear it |
| wake | output | OR of moved[15:0], registered with it |
| busy | output | a read is in progress |

## 3. Operation

### 3.1 Row read

A row read starts when start is high on a clock edge while busy is low, and lasts 99 clock ticks (1.98 us). The
table below gives each control's window in microseconds from the release of power-down. The first 15 ticks
(0.30 us) wake the column with the row selected, so that the column sink has settled before FD is reset and
sampled. Normal and difference
reads differ only in the reset's place: before the first sample in normal mode, between the two samples in
difference mode. TX falls at the same time in both modes.

| phase | normal (CDS) | difference |
|---|---|---|
| PD low, SEL high | 0 to 1.98 | 0 to 1.98 |
| RST_B low (FD reset, ramped rise) | 0.34 to 0.46 | 0.88 to 0.98 |
| S1: C1 tracks COL | 0.50 to 0.86 (reset level) | 0.50 to 0.86 (old FD value) |
| TX high | 1.10 to 1.26 | 1.10 to 1.26 |
| S2: C2 tracks COL | 1.26 to 1.58 (signal) | 1.26 to 1.58 (new signal) |
| AZ: Cs on OUT1, OTA in unity feedback | 0.60 to 1.58 | 0.60 to 1.58 |
| AMP: Cs on OUT2, Cf in feedback | 1.60 to 1.96 | 1.60 to 1.96 |
| CMP | - | 1.90 to 1.98 |

One character below is one 20 ns clock tick.

```
PD             ‾‾‾‾___________________________________________________________________________________________________‾‾‾‾
SEL            ____‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾____
RST_B normal   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾______‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
RST_B diff     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾_____‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
S1             _____________________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾____________________________________________________________
TX             ___________________________________________________________‾‾‾‾‾‾‾‾________________________________________
S2             ___________________________________________________________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________________________
AZ             __________________________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________________________
AMP            ____________________________________________________________________________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾_____
CMP diff       ___________________________________________________________________________________________________‾‾‾‾____
                   |                        |                        |                        |                       |
                   0                        0.5                      1.0                      1.5                     1.98 us
```

S2 and AZ open together at 1.58 us, the OTA's feedback switch first, and AMP closes one tick later, so the
two phases never overlap. CMP fires while AMP is still closed and stays high until PD, one tick after AMP falls,
so the comparators' sampling switches do not reconnect to VOUT while it is valid. The output is valid from about
1.75 us (wake settling, section 5) until AMP falls at 1.96 us, and it settles to within 0.1 mV of its final value
by CMP at every corner (amp_settle: 8, 51 and 20 uV short of final at tt, ss_cold and ff_hot, design-review
table, section 6; that deck times AMP on its own, 0.30 us before CMP as here). The sequencer's clock may run
from 40 to 60 MHz (section 5).

The output of a normal read is VOUT = VREF_CDS + G (V_reset - V_signal) and rises with light. The output of a
difference read is VOUT = VREF_DIF + G (V_old - V_new), where V_old is the value that FD held from the previous
frame's read, and FLAG is set when VOUT leaves the window VREF_DIF +- 35 mV x 1.967. G is the chain's gain from
COL to VOUT (about 1.97, section 7).

### 3.2 Frame timing

A frame of 128 rows is read in 1 ms, so each row has a 7.8 us slot and the column is awake for 1.98 us of it
(25 %). Every FD therefore holds its value for 1.0 ms between two reads of its row, and that hold is the one the
difference rows of section 5 are specified at. The clock may be stopped between reads.

### 3.3 Power-up, restart and motion mask

After rst_n, and after each restart pulse, every read is a flush row (RST_B low across TX, no sampling, FLAG
ignored) until the frame input has been seen twice, so the first whole frame after the restart is flushed. The two
frames after it are read normally with every moved bit held at 0, because their difference reads compare against an
FD that has not yet received two equal transfers. From the third frame on, a difference read sets each moved bit to
its column's FLAG, and wake is set when any column moved. Each read replaces moved[15:0] and wake as its AMP phase
ends (1.96 us from the release of power-down), and a normal read clears them, so a host takes them after each
difference read, before the next read ends its AMP phase. A restart inside a frame starts the rule again. A host
should pulse restart after any gap longer than one frame.

### 3.4 Power-down

Between reads PD is high: every bias except VBR goes to its off rail, the reference current's path opens and the
row is deselected. VBR is held on its capacitance, so the taps deliver their current at the release. The column draws 0.21 to 3.1 nA from the supply in power-down at 70 C (section 5). From the release of PD, the
CDS output settles within 1 mV of its awake value in at most 1.75 us, inside the 1.98 us read.

### 3.5 Sixteen-column slice

Sixteen columns side by side share one row driver per row, one bias_ref, the references and thresholds, the
control lines and the sequencer (spice/slice.spice). The shared parts sit at the array's left edge, and every line
that they drive runs over the sixteen pitches (205 um). The table below gives each shared part.

| shared part | design |
|---|---|
| row driver | one row_drv drives SEL, TX and RST_B of the row's sixteen pixels; RST_B rises through a W/L = 1.4/20 um starve PMOS with no ramp capacitor, so its ramp is set by the sixteen pixels' own load. The single column carries row_load, the other fifteen pixels' gates and fifteen pitches of metal, so it ramps alike |
| bias | one bias_ref sets the gate line VBR from IBIAS; each column's 3/3 PMOS tap on VBR feeds that column's col_bias. VBR is held on its gates and a 1 pF MIM through power-down |
| references | VCM, VREF_CDS, VREF_DIF, VTH_HI and VTH_LO each come in through 1 kOhm and are decoupled once per slice by a 20 x 20 um MIM (about 0.8 pF), besides each window's own 1 pF on both thresholds |
| controls | S1, S2, AZ, AMP, CMP, MODE and PD run from the sequencer to a kit buffer in each column |
| sequencer | flag[15:0] from the sixteen windows; moved[15:0] and wake after the flush and mask rule, replaced by each read |

The slice's pins are the column's, with PDN, VOUT, FLAG and COL once for each column (PDN0 to PDN15 and so on).
The slice's figures are in section 5.

## 4. Changes from the photogate original

The technique is that of A 256x256 CMOS Active Pixel Image Sensor with Motion Detection (Dickinson et al., ISSCC
1995): the floating diffusion serves as an implicit analog frame buffer, and a difference read samples the old FD
value before the reset (its Figure 4). This design differs in the points below.

| point | original | this design |
|---|---|---|
| photosite | photogate, charge moved to FD by pulsing the gate, transfer gate held at 1.25 V | non-pinned n+ photodiode on the substrate behind a transfer transistor (TX pulsed 1.10 to 1.26 us, section 3.1), drawn in the pixel with a MIM on its node; in simulation the light is a current source |
| supply and swing | 5 V and 3.3 V | 1.8 V (1.62 to 1.98 V): a PMOS hard reset to VDD, COL at reset at most 0.62 V at ss_cold and a sink down to 0.25 V leave at least 405 mV of linear range (section 5) |
| hold buffers | a source follower after each hold capacitor, then a column decoder (its Figure 3) | PMOS lvt followers in their own n-wells, so that the hold level plus a follower's Vsg stays under VDD at 1.62 V |
| difference output | the selected column's two held values into one differential amplifier | a switched-capacitor stage of gain 2 around one OTA in every column, with a window comparator and a sequencer |
| column fixed-pattern noise | typically 1 to 2 % after the output stage, reduced about tenfold by a further level of sample-and-hold | 0.86 % of 250 mV at tt from the S/H pair's offset, with no further stage (model, section 7.3) |
| longest frame interval | video frame rates; FD leakage over the integration period is reported as having no significant effect on the difference image under normal exposure | FD leakage sets it: the FD's junctions drain it by up to 2.5 mV in 1 ms at 70 C, and the model gives the longest interval against temperature (section 7) |

The photodiode is the pixel's own n+ junction, 2.2 x 2.2 um (area 4.84 um2, perimeter 8.8 um), which Magic
extracts as diode_pw2nd_05v5, so every column bench simulates the drawn junction. It is the largest square whose
dark current at 70 C stays under that of the kit photodiode junction that the benches used before (2 x 2 um). The
table below gives the photodiode node of the extracted pixel, TX's source included, with PDN held at 1.1 V
(`signoff sim signoff/pixel.toml pd_dark`) and the dark signal of the front_dark bench.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| C_PD at 1.1 V, 70 C (fF) | 30.6 | 35.5 | 26.2 |
| dark current at 70 C (pA) | 1.41 | 1.41 | 1.41 |
| dark current at 27 C (fA) | 13.7 | 13.7 | 13.7 |
| dark signal in 1 ms at 70 C (mV) | 46.1 | 39.5 | 54.5 |
| dark signal in 10 ms at 70 C (mV) | 458 | 392 | 539 |

The alternative to the implicit buffer is an explicit frame memory beside the array, as in A 0.18 um High
Dynamic Range NTSC/PAL Imaging System-on-Chip with Embedded DRAM Frame Buffer (Bidermann et al., ISSCC 2003).
A motion-wake array needs only one stored frame at the pixel, so the implicit buffer costs no area.

## 5. Characteristics

The table below gives the figures of one `signoff run signoff/column.toml` on this machine, the run that CI makes,
on the circuits of this release. Every row is a row of the specification, with its limit, and holds at the three
corners. Hold rows run at 70 C at each corner, and the motion rows over 10 fixed mismatch seeds at each corner.
The run ended SIGNOFF PASS.

| row | figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| CDS linear range | cds_lin.range_mv (mV) | >= 250 | 517 | 407 | 592 | extracted core |
| CDS INL over 250 mV | cds_lin.inl_pct (% of 250 mV) | <= 1.0 | 0.015 | 0.013 | 0.015 | extracted core |
| static difference error, 1 ms hold, 70 C | diff_static.err_mv (mV) | <= 20 | 2.1 | 1.6 | 3.0 | extracted core |
| CDS noise (estimate from .noise, each sample once) | cds_noise.vn_uv (uV rms) | <= 700 | 523 | 517 | 582 | extracted core |
| motion flag set, change >= 60 mV | motion.missed (reads, 10 seeds) | 0 | 0 | 0 | 0 | extracted core |
| motion flag clear, change <= 10 mV | motion.false_flags (reads, 10 seeds) | 0 | 0 | 0 | 0 | extracted core |
| settling from power-down release to 1 mV | wake.settle_us (us) | <= 2.0 | 1.75 | 1.74 | 1.74 | extracted core |
| active power | power.active_uw (uW) | <= 300 | 118.9 | - | - | extracted core |
| full row read in both modes | row.errors (checks) | 0 | 0 | 0 | 0 | extracted core |
| OTA phase margin, worse loop | ota_loop.pm_deg (deg) | >= 60 | 101.7 | 110.0 | 97.5 | schematic |
| model CDS gain against the transistors | model_gain.err_pct (%) | <= 2.0 | 0.183 | 0.108 | 0.244 | model and extracted core |
| static difference error, 10 ms hold, 70 C (stretch) | diff_long.err_mv (mV) | <= 20 | 8.8 | 3.2 | 16.3 | extracted core |
| power-down supply current, 70 C (stretch) | pd_leak.idd_na (nA) | <= 20 | 0.42 | 0.21 | 3.09 | extracted core |

Every row above comes from that one run, on the bias taps, the row driver sized for sixteen pixels and the read with its 15 wake ticks. The noise rose from 477 / 482 / 522 uV, mostly through the bias taps' noise (failures record, entry 45).

The noise row is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so
the bench integrates .noise from 1 kHz to 10 GHz in three static configurations of the column and counts each
sampled term once, with its own transfer to VOUT, referred to COL by the chain gain. The switch resistance of each
hold is inside its .noise, so no kT/C is added on top. The terms are given below in uV rms at COL.

| term | what is sampled | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| hold1 | H1 while S1 tracks (pixel follower, sink, bias, switch), through follower 1 | 277 | 287 | 307 |
| hold2 | H2 while S2 tracks, through follower 2 | 278 | 288 | 308 |
| frozen | charge on the summing node when AZ's feedback switch opens, NG V(INN) - G V(CSB) - (G/2) V(CFB) | 230 | 208 | 260 |
| amp | VOUT in amplify, continuous (OTA, follower 2, switches) | 257 | 243 | 287 |
| total | | 523 | 517 | 582 |

The noise gain NG is measured from VCM to VOUT in amplify (3.011 / 3.009 / 3.013) and the signal gain G from OUT2
to VOUT (1.996). No credit is taken for correlated samples inside the band: the pixel follower's flicker in the two
hold samples, and the OTA's noise in the frozen and amplify terms, are summed as independent, although the
correlated double sampling and the autozero remove part of each. Below 1 kHz every term is common to samples less
than 1.1 us apart and is left out. A transient with seeded white sources in the autozero loop left 0.95 times the
frozen term that .noise predicts for the same sources, over 60 frozen samples at tt (frozen_tran, design-review
table, section 6). Active power
is specified at tt only; the OTA draws about 32 uA of the column's 66 uA, and bias_ref's four reference copies 8 uA.

The sequencer's rows come from the same run.

| row | figure | limit | value | source |
|---|---|---|---|---|
| self-checking bench against its reference model | seq_bench.failures (checks) | 0 | 0 | RTL (Icarus) |
| outputs unknown after reset | seq_reset.unknown_outputs | 0 | 0 | RTL (Icarus) |
| flush, mask and restart rule over 128 rows | seq_restart.failures (checks) | 0 | 0 | RTL (Icarus) |
| worst slack at the slow corner, 5 % derate | seq_flow.slack_slow_ns (ns) | >= 0 | 0.944 (hold) | flow |
| worst slack at the fast corner, 5 % derate | seq_flow.slack_fast_ns (ns) | >= 0 | 0.132 (hold) | flow |
| routing violations | seq_flow.violations | 0 | 0 | flow |

The slice's rows come from `signoff run signoff/slice.toml` on this machine (slice_row at each corner, SIGNOFF
PASS). Columns 13 to 15 are whole and columns 0 to 12 keep their pixel, sink, S/H and differencing stage with the
window lumped on the threshold lines; the pixel and the S/H are their extracted layouts. The wake's reference is a
later read of the same light with the slice held awake.

| row | figure | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| row read of the slice in both modes | slice_row.errors (checks) | 0 | 0 | 0 | 0 | extracted core |
| settling from power-down release to 1 mV, worst full column | slice_row.settle_us (us) | <= 2.0 | 1.753 | 1.749 | 1.756 | extracted core |
| the victim's difference, both neighbours moving | slice_row victim_diff_mv (mV) | 20 (check) | -0.05 | 0.13 | -0.30 | extracted core |
| largest threshold move at the decision | slice_row vth_move_mv (mV) | 1 (check) | 0.170 | 0.167 | 0.229 | extracted core |

With all sixteen columns whole (`make slice-full`, design-review table, section 8) the slice draws 896 / 882 /
905 uA over a woken normal read at tt / ss_cold / ff_hot, 1.61 mW at tt or about 101 uW a column, and 7.6 / 6.5 /
22.7 nA at 27 / 0 / 70 C in power-down (10 to 18 us after the PD, so the caps' last settling is still in it; the
bench's 2 uA bias current returns to VDD in power-down and is not counted). Every check held on every column,
and the victim's output and settling agree with slice_row's within 0.15 mV and 0.001 us, which validates the
lumping; that run gave no settle_us, as the four dimmest columns' woken reads ended 1.0 to 3.3 mV from their awake
reads (section 8 of the design-review table). The RST_B ramp kicks FD by 18.5 / 14.8 / 21.3 mV at tt / ss_cold /
ff_hot with sixteen pixels on the line, within 0.02 mV of the single column with row_load (row_line, extracted
pixel). The sequencer's clock may run from 40 to 60 MHz: the row bench passes at 40, 45, 50, 55 and 60 MHz at
the three corners, and VOUT moves by at most 0.068 mV from CMP to the fall of AMP (60 MHz, ss_cold), inside the
bench's 0.1 mV (`make clock-sweep`, extracted core).

The layout coupling between columns is not in these runs, since each cell is extracted alone; the tile's crosstalk
row below covers it.

The drawn blocks have configurations of their own, each with one row on that block alone, its DRC (KLayout deck
and Magic's full rules) and its LVS match. A tile of sixteen columns (section 6) has one too, which holds the
S/H's locked row on column 7 of the tile and a crosstalk row of the project's own. All three end SIGNOFF PASS
(`signoff run` of each on this machine).

| configuration | row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|---|
| signoff/pixel.toml | pixel_hold.err_mv (mV, 1 ms hold, 70 C) | <= 20 | 4.40 | 4.33 | 3.60 | extracted pixel |
| signoff/sh.toml | sh_lin.range_mv (mV) | >= 250 | 544 | 316 | 757 | extracted S/H |
| signoff/tile.toml | sh_lin.range_mv (mV), column 7, every other column on the opposite ramp | >= 250 | 544 | 317 | 757 | extracted tile |
| signoff/tile.toml | crosstalk.held_mv (mV), column 7's held values for a 0.5 V step of columns 6 and 8 during S2 | <= 0.5 | 0.014 | 0.009 | 0.012 | extracted tile |

The tile's range bench samples six levels instead of the single S/H's twenty, so its range is the widest of
those swings. The crosstalk bench runs once with the step and once without, and takes the difference of each
held value against column 7's own line after S2. H1 moves by -8.8, -5.2 and -12.4 uV and H2 by -14.4, +9.1 and
+9.0 uV at tt, ss_cold and ff_hot. H2 is still connected to column 7's line when the step comes, so it also
takes up whatever the step does to that line before S2 opens.

Outside the locked corners, each block's shortest bench and the row bench were run once at the crossings of
the supply, temperature and process ranges (`make crossings`, extracted core): ss devices at 0 C and 1.98 V, ff at
70 C and 1.62 V, ss at 70 C and 1.62 V, ff at 0 C and 1.98 V, and ff and ss devices with the passives at the other
extreme. No block stopped working and the row bench read every crossing without a failed check. The figures
are in the design-review table, section 3.

Offsets over 30 mismatch seeds at each corner (`make mismatch` for the comparator, schematic; the S/H pair
from its extracted layout) are given below in millivolts.

| block | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| StrongARM at VTH_HI | offset mean, sigma (mV at VOUT) | -0.40, 3.15 | -0.51, 3.19 | -0.45, 3.13 |
| StrongARM at VTH_LO | offset mean, sigma (mV at VOUT) | -0.43, 2.16 | -0.30, 2.19 | -0.39, 2.16 |
| S/H pair | OUT1 - OUT2 mean, sigma (mV) | 0.08, 2.13 | 0.18, 2.15 | 0.13, 2.11 |

## 6. Area

The pixel and the S/H are drawn at a column pitch P = 12.84 um, and sixteen columns abut side by side. The
S/H is the wider cell and bounds P from below: its floorplan would close at 12.58 um, where its 9.00 um wide MIM
units, their top plates (0.14 um past the capacitor layer) and, on each side, a shield, a hold track and half of
the shared edge guard at the metal4 minimum of 0.30 um width and space (m4.1, m4.2) fill the width. Its
followers' separate n-wells (nwell.2a) would allow 11.04 um, and the pixel alone would fit 7.93 um (below).

Each S/H edge carries a 0.30 um guard on VSS, centred on the edge on metal2, metal3 and metal4 and drawn
alike by both neighbours, so that no hold node lies within 0.45 um of an edge. The tap rows and their implants
run from edge to edge and merge with the neighbour's, and the n-well overhangs each edge by 0.18 um to enclose
them. The guard's drops to the rails reach 0.26 um past each edge, so signoff's area of a cell alone is larger
than its footprint at the pitch.

| item | figure | source |
|---|---|---|
| hold-node coupling to the neighbour column (H2 of column 6 to H1 of column 7) | 3.8 aF (8.24 fF with the tracks on the edges) | extracted tile |
| all couplings from column 7's hold nodes to other columns' nets | 0.020 fF, of which 0.006 fF to each neighbour's nearer output | extracted tile |
| DRC of the tile, KLayout deck and Magic's full rules | 0 errors | signoff/tile.toml |
| LVS of the tile | 368 devices and 73 ports match | signoff/tile.toml |

The areas below come from the extracted layouts (signoff's CELL.area_um2) and from the footprints at the pitch.
The sequencer's area comes from the OpenROAD flow. The other blocks are not drawn yet, and their areas are
estimates: the sum of their devices' drawn areas (W x L of every MOS and MIM) times two for spacing, wells and
wiring.

| block | area (um2) | source |
|---|---|---|
| pixel | 164.9 (12.84 x 12.84 um), one of 128 rows | extracted layout |
| sh | 2179.3 at the pitch (12.84 x 169.73 um); 2267.6 as a cell alone | extracted layout |
| tile of sixteen columns (a row of pixels over the S/H cells) | 37,507 at the pitch (205.44 x 182.57 um); 37,602 as a cell | extracted layout |
| seq, with the sixteen-column flag vector | 6458.7 (core; 3194.3 of standard cells at 30 % utilisation, die 7174.9), one a slice | routed layout (OpenROAD flow, sky130hd) |
| bias_ref, and a column's tap | about 1140 for bias_ref (570 of devices, most of it its 1 pF MIM), one a slice; about 20 a tap (estimate) | schematic devices |
| slice's reference decoupling | about 4000 (five 20 x 20 um MIMs, 2000 of devices), one set a slice (estimate) | schematic devices |
| sc_diff | about 1300 (estimate, its nine standard cells at their footprints) | schematic devices |
| window | about 2600 (estimate, of which the two 1 pF threshold decoupling MIMs take 970 um2 of devices) | schematic devices |
| col_bias, col_sink | about 470 (estimate) | schematic devices |
| row_drv | about 70 (estimate; the 1.4 x 20 um starve in place of the 4 x 4 um ramp MIM) | schematic devices |

The pixel's own contents would fit a square of 7.93 um. Its two MIMs may lie over the transistors but not over
the photodiode, and the MIM spacing rule (capm.2a, 0.84 um in x or in y in Magic's rules, to the neighbours' MIMs
too) sets that side with the two side by side: 3.25 + 0.84 + 3.00 + 0.84 um. The devices along the row, with the
reset PMOS's n-well between them, need 6.98 um.

One column's readout below the array (S/H, differencing stage, window, bias and sink) comes to about 6,500 um2,
of which the S/H's 2,179 um2 are drawn. The sequencer and the row drivers serve the whole array, and the 128
pixels of a column take 21,100 um2.

## 7. Model

### 7.1 Equations

The Python model (model/column.py) writes each read as the chain of the blocks' transfers, with every level
referred to COL. Its parameters are fitted at each corner by the model_gain bench (model/gain.py), which
simulates the blocks on their own (the extracted pixel and S/H, the differencing stage from its schematic),
writes the fit to a parameter file and then compares the model's CDS gain with a short read of the whole
transistor column. The fits of the three locked corners are kept in model/params/CORNER.json.

| quantity | equation | parameters from |
|---|---|---|
| held S/H output, channel k | V_OUTk = a_k + g_k (V - V_0) + c_k (V - V_0)^2 | S/H block run: COL driven by the extracted pixel with FD held by a source, six levels a channel, kit buffers on S1 and S2, the differencing stage as load |
| normal read | VOUT = VREF_CDS + G_sc (V_OUT1(V_reset) - V_OUT2(V_signal)) + b_cds | differencing-stage block run, OUT1 and OUT2 from sources |
| CDS gain | G = dVOUT / d(V_reset - V_signal), the best-fit slope over 250 mV from the reset level | the two above |
| difference read | VOUT = VREF_DIF + G_sc (V_OUT1(V_old + dV_hold) - V_OUT2(V_new)) + b_read | b_read from a static difference read of the transistor column after a 19.3 us hold, inside model_gain |
| FD leakage | I(V, T) = I_n(T) (1 - exp(-V / V_T)) - I_p(T) (1 - exp(-(VDD - V) / (n V_T))), each term I_0 (T / 300 K)^XTI exp(-E_a / k (1/T - 1/300 K)) | FD held by a source at three levels and 0, 27 and 70 C, gmin 1e-22 |
| hold change at COL | dV_hold = A_sf(V) (integral of -I(V, T) / C_FD dt + (C_PD,FD / C_FD) dV_PD(t)), dV_PD the photodiode's own dark fall | pixel follower swept from FD; C_FD and C_PD,FD from .ac of holding sources; photodiode held at three levels and temperatures |
| noise | sigma^2 = kT/C_1 + kT/C_2 + kT (C_s + C_f) / (C_s^2 g^2) + 2 kT/C_FD A_sf^2 (difference read) + sigma_rest^2 | capacitances from the block runs; sigma_rest is the part of cds_noise that is not kT/C |
| window | VTH = VREF_DIF -+ 35 mV x 1.967, each comparator with its own offset | offsets of the mismatch runs (section 5) |

The parameters that set the main figures are given below for the three corners (the model_gain runs of the run of
section 5, extracted pixel and S/H).

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| S/H gain g_1, g_2 | 0.9833, 0.9850 | 0.9828, 0.9832 | 0.9843, 0.9854 |
| differencing gain G_sc, normal and difference mode | 1.9992, 1.9947 | 2.0017, 1.9970 | 1.9943, 1.9944 |
| CDS gain G of the model | 1.9692 | 1.9674 | 1.9651 |
| C_FD of an idle row, at VDD - 0.3 V (fF) | 25.2 | 28.9 | 21.9 |
| hold node C_1 = C_2 (pF) | 0.549 | 0.616 | 0.487 |
| pixel follower gain A_sf at VDD - 0.3 V | 0.801 | 0.771 | 0.819 |
| FD leakage at VDD - 0.02 V, 70 C (fA, net) | 44.7 | 44.9 | 44.5 |
| read offset b_read (mV at VOUT) | -0.85 | +4.53 | -3.37 |
| read noise, normal and difference read (uV rms at COL) | 552, 727 | 549, 684 | 606, 818 |

The FD leakage fit has seven parameters on nine points, and its residuals are under 0.4 % at every corner. The
kit's junction models carry no process corner, so the leakage is the same at the three corners within 1 %.

### 7.2 Agreement with the transistors

The model's CDS gain is compared with the transistor column at each corner by the model_gain row of the
specification (limit 2 %), in the run of section 5.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| model_gain.err_pct (%) | 0.223 | 0.183 | 0.108 | 0.244 |
| FD droop over 1 ms at 70 C from VDD - 0.02 / - 0.3 / - 0.6 V, model (mV) | -2.11 / -0.53 / -0.52 | -1.80 / -0.42 / -0.42 | -2.49 / -0.66 / -0.65 | model |
| the same, floating FD of the extracted pixel (mV) | -2.13 / -0.54 / -0.53 | -1.82 / -0.43 / -0.43 | -2.51 / -0.68 / -0.67 | extracted pixel |

The model's static difference error after 1 ms at 70 C is set beside the transistor column's below, at the light
levels of the diff_static bench (dark, mid and full scale, the model evaluated at the same COL levels, as
`make plots` prints them).

| 70 C, dark / mid / full scale (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| model | -2.15 / -1.65 / -1.65 | -0.57 / -0.39 / -0.41 | -4.07 / -3.35 / -3.36 |
| diff_static (extracted core) | -2.88 / -1.98 / -3.08 | +0.45 / +2.35 / +2.28 | -4.78 / -3.81 / -5.20 |

The model stays within 2.8 mV of the transistors. It takes its read offset from one light level at the corner's
own temperature, so it misses how switch charge and the reset kick change with the level and with temperature.
After a 10 ms hold at 70 C the model can be compared at the dark level only, and only where its swing stays
inside the follower's fitted span: -5.49 mV against diff_long's -4.55 mV at tt, and -3.39 mV against +1.55 mV at
ss_cold, where the read offset taken at 0 C misses the hot one. At ff_hot even the dark level (507 mV of swing)
lies outside the span. At the brighter levels the photodiode's dark signal of about 46 mV per ms adds 400 to 500 mV of swing, and the
read leaves the follower's fitted span and the linear range, which the model does not cover.

### 7.3 Predictions over long records

The records below run on the model with the parameters of section 7.1 (`make records`, seed 1, log in
build/records/records.log). Each uses fixed seeds and counts of draws. They and the curves of section 8 were made on the previous release's
parameters (model/params) and were not rerun after the slice's changes to the bias, the row driver and the
read's timing; model_gain refits the parameters at each corner in CI (section 5).

Column fixed-pattern noise comes from the S/H pair's offset over 10^5 drawn columns. The thresholds' spread adds
the two comparators' offsets, referred to COL through the chain's gain.

The sixteen whole columns of the slice under three fixed mismatch seeds at tt give a column FPN of 2.04 mV rms
at COL at both light levels, with a spread of about 0.21 mV that 48 columns allow (`make slice-fpn`, extracted
pixel and S/H, design-review table, section 8), against the model's 2.16 mV below. The model is not fitted to
that run.

| figure (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| CDS fixed-pattern noise (mV rms at COL) | 2.16 | 2.18 | 2.13 |
| the same, in % of 250 mV | 0.86 | 0.87 | 0.85 |
| upper threshold at COL, mean and sigma (mV) | +36.3, 2.69 | +35.1, 2.71 | +37.9, 2.66 |
| lower threshold at COL, mean and sigma (mV) | -33.8, 2.42 | -35.0, 2.45 | -32.2, 2.41 |
| columns whose threshold lies outside 10 to 60 mV | 0 of 10^5 | 0 of 10^5 | 0 of 10^5 |

Detection runs 401 true changes from -200 to +200 mV in 1 mV steps, each read 20,000 times (10,000 columns with
their own offsets, two reads each), with the difference read's noise and the FD droop after a 1 ms hold at the
level that droops most. The table gives the changes at which a flag becomes likely (probability 0.001) and
certain (0.999).

| figure (model, 1 ms hold) | tt, 70 C | tt, 27 C | ss_cold, 70 C | ss_cold, 0 C | ff_hot, 70 C |
|---|---|---|---|---|---|
| P(flag) = 0.001 at (mV) | -24.9, +29.1 | -26.0, +27.6 | -26.4, +27.2 | -27.1, +26.5 | -22.6, +31.1 |
| P(flag) = 0.999 at (mV) | -40.6, +46.0 | -41.9, +45.6 | -42.5, +44.4 | -43.4, +44.4 | -38.2, +47.7 |
| reads flagged at 10 mV or less | 0 of 420,000 | 0 of 420,000 | 0 of 420,000 | 0 of 420,000 | 0 of 420,000 |
| reads missed at 60 mV or more | 0 of 5,640,000 | 0 of 5,640,000 | 0 of 5,640,000 | 0 of 5,640,000 | 0 of 5,640,000 |

Every read of 60 mV or more is flagged and none of 10 mV or less, with at least 12 mV of margin at each end.

The static difference error against the hold time, worst over the three FD levels of the leakage fit, sets the
longest frame interval. FD leakage and the photodiode's coupled dark fall both grow with the hold.

| figure (model, 70 C) | tt | ss_cold | ff_hot |
|---|---|---|---|
| error after 1 ms (mV) | -2.36 | -0.65 | -4.46 |
| error after 10 ms (mV) | -11.66 | -5.64 | -17.75 |
| longest frame interval within 20 mV (ms) | 19.2 | 44.7 | 11.7 |

The longest interval is a pessimistic bound: it is set by the highest FD level (20 mV below VDD), which a dark
pixel can't hold for long at 70 C because its own dark signal moves it down. At 27 C the error stays within
2.3 mV up to 100 ms at tt. The photodiode's dark signal itself, about 46 mV per ms at 70 C at tt for the drawn
photodiode (front_dark), takes linear range away from the light in every frame (design-review finding D11): a frame of
t ms at 70 C uses about 46 t mV of the range before any light. That share grows with the drawn junction's area, which is
why the photodiode is kept at 2.2 x 2.2 um.

## 8. Curves

The plots are made by doc/plots.py (`make plots`) from the run logs of the `signoff run
signoff/column.toml` and from the model's records. Each names its source on the figure.

The CDS transfer and its INL over 250 mV from dark at the three corners (cds_lin, 12 light levels each in steady
state, extracted core):

![CDS transfer and INL](cds_transfer.png)

The settling of a normal read from power-down release, against an awake twin column reading the same scene
(wake, extracted core). The plot comes from the run of the previous release, before the read gained its 15 wake
ticks and the column its bias tap: there the released column was within 1 mV of its twin from about 0.4 us after
release, and the settling time, 1.45 to 1.50 us, was that of the read itself. This release settles in 1.74 to
1.75 us (section 5), 0.30 us later with the read.

![wake settling](wake.png)

The static difference error against the hold time at 0, 27 and 70 C (model), with the transistor points of
diff_static (1 ms) and diff_long (10 ms) at 70 C (extracted core):

![hold error](hold_error.png)

The probability of a motion flag against the true change on COL after a 1 ms hold (model, detection record):

![detection probability](detection.png)

The drawn blocks, from their GDS (`make pictures`): the pixel (12.84 x 12.84 um) and the S/H (12.84 x 169.73 um,
column line at the top, outputs at the bottom).

| pixel | S/H |
|---|---|
| ![pixel layout](../layout/pixel.png) | ![S/H layout](../layout/sh.png) |

The tile of sixteen columns (205.44 x 182.57 um), a row of pixels on top of sixteen S/H cells:

![tile layout](../layout/tile.png)

## 9. Verification

CI runs `make test` on a clean machine: it builds the netlists, the layouts and the co-simulation library from
source, runs `signoff run` on signoff/column.toml, signoff/pixel.toml, signoff/sh.toml and signoff/tile.toml,
prints the list of what is not yet met (signoff/pending) and runs the pytest suite (the measurement scripts, the
model and its records). Five planted faults, each a patch applied to a copy, must be caught by the check they
name:

| fault | slip | caught by |
|---|---|---|
| sh_buffers_regular_vt | the S/H followers on regular-Vt PMOS | function_tt (row bench) |
| sh_follower_well_vdd | a follower's n-well tied to VDD in the S/H layout | function_tt, on the extraction |
| sh_tap_rows_short | the S/H's tap rows stopping 0.30 um short of the cell edges | the tile's DRC (nsdm.1, psdm.1 at every joint) |
| seq_flush_short | the sequencer's flush one frame short | seq_restart |
| column_ota_bias_swapped | the differencing stage's two NMOS bias pins swapped where the column instances it | model_gain: the column's CDS gain falls about 13 % below the model's |

The runs of section 5 ended SIGNOFF PASS for signoff/column.toml, signoff/pixel.toml, signoff/sh.toml and
signoff/tile.toml. Still open are the sixteen-column slice with shared row drivers, which is later work, and
three findings of the review on the model (its read offset's level and temperature terms, recorded figures
typed into model/gain.py, and no bound on the read offset), all listed in signoff/pending.
