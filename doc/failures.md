# Design failures and their fixes

Each entry names the block, what failed, the cause and the fix, with the run that showed it. Figures come from
schematic runs (`signoff sim signoff/column.toml BENCH`, or the block benches of the first cut) unless marked.

## 1. Photodiode dark signal took the whole range at 70 C (pixel, D11)
The first bench photodiode (9 x 9 um n-well, C_PD 27 fF) leaked 6.6 pA at 70 C, so it lost 272 mV in 1 ms of
dark at ff_hot and the dark level alone would have used the column swing. Its leakage scales with its
capacitance, so the geometry could not help. Fix: the pixel now carries a 3.2 x 3.2 um MIM (about 21 fF) on the
photodiode node and the bench photodiode shrank to 2 x 2 um (about 5 fF). The dark signal fell to 61 mV per ms at
ff_hot and 70 C (front_dark bench, schematic). Over a 10 ms hold it is still about 0.5-0.6 V, which is why
diff_long misses (entry 8).

## 2. Bias reference switch too weak at ss_cold (col_bias)
An NMOS-only reference switch could not pass 2 uA at ss_cold, IBIAS rose above VDD and the sink gave 3.3 uA
instead of 4. Fix: a PMOS in parallel with the NMOS switch; the sink gives 4.00 uA at every corner (front_bias).

## 3. Power-down leakage of minimum-length logic (col_bias, row_drv)
The minimum-length inverter that drives col_bias's power-down switches leaked 1.96 nA at ff_hot. Fix: L = 1 um
there and L = 0.5 um in row_drv's logic; col_bias now draws 14 pA in power-down (front_bias).

## 4. VBP settles slowly after wake (col_bias)
The PMOS bias line drives about 2.4 pF of gates (the S/H loads and the OTA), so with one 2 uA reference copy it
settled in 1.26 us. Fix: four reference copies (8 uA), settling in 0.43-0.46 us. This is past the 0.2 us share of
the wake budget, but VBP only has to be settled before AZ ends at 1.28 us; COL depends on VBN, which settles in
0.16 us. The wake row is met with 1.40 us at every corner.

## 5. Reset kick 1 mV over its 25 mV allocation at ff_hot (pixel, D3)
V(FD) - VDD 50 ns after reset was 20.6, 14.7 and 26.0 mV at tt, ss_cold and ff_hot (front_read), with the ramp
of RST_B set by the 50 fF wire estimate on the reset line. About 14 mV does not depend on the ramp (overlap
coupling). Fix: the ramp now charges a 4 x 4 um MIM inside row_drv (entry 28), and the kick 50 ns after reset is
15.9, 4.6 and 23.6 mV on the extracted pixel (front_read). Once the ramp has ended it reads 20.7, 15.7 and
26.0 mV; the static difference error it feeds stays inside its limit (diff_static, pixel_hold).

## 6. OTA gain (ota)
The first input pair (lvt 10/0.5) gave 59-61 dB. An lvt 20/1 pair gives 66-68 dB (chain_ota).

## 7. Transmission gate dead band (tgate)
With regular-Vt devices the switch had a dead band near 0.7-0.9 V at ss_cold, where VREF_DIF and VOUT sit. Both
devices moved to lvt.

## 8. Dark signal over a 10 ms hold (diff_long, stretch)
At 70 C the photodiode's dark signal over a 10 ms frame is about 0.5 V (tt), so the full-scale level saturates and
the difference error is 49 mV at tt (diff_long). This is the stretch row; the datasheet states the longest frame
interval that the photodiode's leakage allows.

## 9. Swapped pixel controls in the first bench harness (bench)
The first row run showed no swing: the harness connected the sequencer's RST_B to the column's TX input and TX to
RST_I. A second, separate fault hid behind it: the column's buffered reset node was named rst_b, which SPICE reads
as the row driver's RST_B, shorting the two. Fix: port order corrected, internal nodes renamed *_buf.

## 10. Transient step capped at 2 ns (benches)
`.tran 2n T` lets ngspice take no step longer than 2 ns, so a 1 ms hold cost 500,000 points and a row bench ran
for more than ten minutes. Fix: every read bench gives the maximum step apart (`.tran 2n T 0 5u`); the row bench
runs in about 30 s.

## 11. Comparator kickback moved VOUT at the decision (window)
In the first motion run the StrongARM input pair (about 100 fF of gate capacitance) pulled VOUT down by about
85 mV when CMP rose, and the OTA in closed loop could not restore it before the latch decided, so a read 49 mV over
VTH_HI was not flagged (motion, tt, seed 10). The earlier window bench drove VOUT from 1 kOhm and hid it. Fix:
each StrongARM samples both inputs onto equal 8 x 8 um MIM caps through transmission gates that open one gate
delay after CMP rises, and the latch fires two gate delays later, so the kick is common mode and stays off VOUT.
VOUT now moves about 2 mV while CMP is high and the decision error is under 0.5 mV (logic_window, three corners);
motion at tt over 10 seeds gives no missed and no false flag. The window bench now drives VOUT through 69 kOhm
into 0.5 pF, which stands in for the OTA in closed loop.

## 12. First sampled comparator failed at 0.5 V common mode (strongarm)
The channel charge of the new input switches pulled the floating gates down by about half the overdrive, because
the gate capacitance was about equal to the hold capacitance. Fix: input pair from 12/1 to 16/0.5 (less gate
capacitance, more current per node), hold caps from 7 to 8 um, tail from 0.42/2 to 2/0.5. At ss_cold the pair
still needs 0.55 V of common mode (the column's is 0.73-0.87 V).

## 13. Window leaked 190 nA in power-down at ff_hot and 70 C (window)
Minimum-length pfet_01v8 leaks about 32 nA per um there, and several were off in the idle comparator logic.
Fix: pfet_01v8_hvt for every PMOS that is off when idle; the window now draws 1.8 nA (logic_window). The whole
column still drew 22.8 nA at ff_hot and 70 C (pd_leak), over the 20 nA stretch row: the OTA's power-down
inverter had a minimum-length pfet_01v8 (0.84/0.15) that is off in power-down. Made pfet_01v8_hvt, the column
draws 2.0 nA at ff_hot and 70 C (pd_leak ff_hot 70 C).

## 14. Comparator output latch repeated its last decision (strongarm)
A NAND output latch placed straight on the StrongARM's output nodes loaded them unequally, depending on its own
state, so the comparator repeated its last result (an offset above 13 mV). Fix: equal inverters between the
StrongARM outputs and a NOR latch.

## 15. Delay cells conduct in power-down at ss and 70 C (sc_diff)
sky130_fd_sc_hd__dlygate4sd3_1 holds a pfet_01v8_hvt of W 0.42, L 0.5 whose model bin gives Vth of -0.14 V at ss
and 70 C, so the two delay cells drew 622 nA in power-down (pd_leak). Fix: clkdlybuf4s15_1 cells, whose devices
are L = 0.15.

## 16. OTA output noise above the loop bandwidth (sc_diff, cds_noise)
VOUT carried almost no load, so the OTA's output-node noise was not band-limited: 1.0 mV rms at VOUT from 1 MHz
to 1 GHz, and cds_noise read 716 uV at tt. Fix: a 0.4 pF MIM on VOUT, cut to 0.1 pF once the window's sampling
caps (about 0.3 pF) came onto VOUT. The amplify loop's crossover fell from 14.8 to 4.7 MHz (phase margin 94 deg,
ota_loop tt) and AMP still settles in about eight time constants; cds_noise reads 632 uV at ff_hot.

## 17. Sample times lost precision in long benches (benches)
The benches first sampled VOUT at a time taken from another measure plus 318 ns. ngspice substitutes a number
into a command with six significant digits, so after 10 ms the sample landed up to 100 ns off, and after 100 ms
S1's and S2's samples fell on the same instant: the 8-frame cds_lin run read zero swing from its eleventh level
on, and diff_long read zero swing at full scale. Fix: every bench samples on signal edges (`when`), and the
harness adds two bench-only markers that fall 318 ns and 600 ns after S2.

## 18. A flag lost in the sequencer's input bridge, and a start-up offset (benches)
The first D5 run (motion at ff_hot with +-20 and +-50 mV reads) showed two faults of the bench, not of the
column. A +46 mV read was not flagged although the comparator decided it: when one comparator's latch resets
and the other's sets, FLAG dips for 0.2 ns, and the adc_bridge in front of the sequencer, with 10 ps rise and
200 ps fall delays, scheduled the rise ahead of the fall and left the sequencer's FLAG low. Fix: equal 100 ps
delays. The same run read the difference output 9 mV low (referred to the column line) on every read, because
the motion bench started its transient with `uic` and some node kept its zero start for the whole run. Fix: the
bench starts from an operating point, with `.ic` only on its own calibration nodes; the offset is then
+1.1 to +1.8 mV, as in the row bench.

## 19. Operating point reached only by the transient fallback (row, wake, cds_lin)
signoff noted that the operating point of these benches converged only through ngspice's transient fallback, and
one mismatch seed of the motion bench at ss_cold stopped with "Too many iterations without convergence". The
StrongARM's output latch and the window's NOR latch are symmetric and sat undecided with CMP low. Fix: the
harness ramps the supply, the references and the bias current from 0 V over 0.5 us with the sequencer held in
reset, so the operating point is the unpowered one; the window pulls both StrongARM outputs low in power-down
and the summing-node latch is set by PD (entry 26). No run log of the read benches shows the fallback or a
failed stepping, and every seed of a 30-seed motion run completes at each corner (doc/review.md, R3-1).

## 20. Hold nodes coupled in the first S/H layout (sh, extracted)
Each metal4 track of a hold node ran 0.87 um beside the other capacitor's top plates, which gave 3.1 fF from H1
to H2. H1 took up 0.6 % of H2's step from one row to the next, a 3.9 mV pedestal at zero swing, and the S/H's
INL was 1.16 % (sh_lin tt, extracted). Fix: capacitor units cut from 10 to 9 um wide and VSS metal4 shields
between each hold track and the other capacitor. The coupling is 0.036 fF, the INL 0.034 % and the pedestal
0.13 mV.

## 21. Follower source joined its output only through the guard ring (sh layout)
The outer source finger of each follower reached OUT only through the ring's local interconnect, a few hundred
ohms, which LVS cannot see. It showed while the n-well fault was being planted. Fix: metal2 straps join both
source stripes to OUT.

## 22. Load fingers too far from an n-tap (sh layout)
The 32 um fingers of the current-source loads reached more than 15 um from the bottom n-tap row (Magic's LU.3).
Fix: an n-tap strip on the VDD line between the two loads.

## 23. Kit generator's n-well wider than the pixel's well strip (pixel layout)
The pfet generator draws its own n-well 0.18 um around diffusion and gate contacts, 1.04 to 1.94 um wide, more
than the 0.84 um strip that the photodiode site leaves (nwell.7). Fix: the reset PMOS is generated without its
well and gate contacts, its poly contact is drawn outside the strip, and the strip is painted in the top cell.
Two smaller DRC errors of the first pixel were mended on the way: a poly.2 spacing of 0.065 um between the reset
gate's end cap and the follower's contact poly (follower moved 0.15 um), and the taps' p+ implant reaching 0.1 um
past the cell edge (taps raised, VSS rail 0.46 um wide).

## 24. Pixel hold bench sampled the wrong frame (pixel_hold)
The end of the bench's start phase, with S1 and S2 falling at 0.1 us, counted as a fall, so the bench sampled
the last normal read instead of the difference read and gave 173 and 301 mV. Fix: the samples are counted from
the difference frame, and the bench prints no figure unless both fall inside it.

## 25. Held comparator latch flipped in the solver (strongarm_offset)
With a maximum step of 20 ns, the StrongARM's SR latch flipped between clocks at some seeds, so a trip point
came 6 mV early and the hysteresis read -12.6 mV (seed 6 at tt). The latch had not decided anything: at a 5 ns
or 1 ns step the same seed trips at the same place on both ramps (hysteresis 0.07 mV, offsets within 0.07 mV of
each other). Fix: the bench's maximum step is 5 ns. The column's read benches sample the flag 600 ns after S2,
in the same read as the decision, so a flip during a long hold would not reach their figures.

## 26. Summing node below ground at wake (sc_diff, R3-2)
With every switch open the summing node floats with the plates of Cs and Cf. At wake VBN settles (0.16 us)
before VBP (0.43 us), the sinks pull the OTA's tail from 1.19 V to 0 V through the input pair, and the node
followed it to -0.34 V (row, tt), forward-biasing its junctions until autozero. Fix: a NOR latch, set by PD and
cleared by AZ or AMP, holds the node at VCM through a transmission gate over power-down and wake. Its lowest
level after power-up is now 225, 143 and 356 mV at tt, ss_cold and ff_hot (row, extracted).

## 27. Power-up ramp crawled at ss_cold (benches)
With the supply ramped from 0 V, a lit photodiode forward-biased the transfer gate's junction while the row
driver had too little supply to hold TX low, and the time step collapsed at 0.57 us at ss_cold. Fix: the read
benches ramp the light current with the supply. flush_first keeps its lit start, since that is what it tests.

## 28. RST_B ramp rested on a wire estimate, then was too slow at ss and 70 C (row_drv, R3-6)
row_drv starved the rise of RST_B into the line's load, which was the 50 fF wire estimate; a drawn column's
reset line has a few fF, and the ramp turned into a step. A 5 x 5 um MIM inside row_drv restored the ramp, but at
ss, 1.62 V and 70 C it took about 0.4 us, the reset PMOS still conducted while TX transferred, and the drawn
pixel's hold error was 29.3 mV (pixel_hold ss_cold 70 C, extracted; the column's diff_static read 24.5 mV).
Fix: a 4 x 4 um MIM. The hold error is 2.1 mV at ss and 70 C and the kick 50 ns after reset 23.6 mV at ff_hot.
A 3 x 3 um MIM held as well (2.3 mV) but kicked 29.0 mV at ff_hot.

## 29. Motion steps clipped at ss_cold on the drawn pixel (motion)
In a 30-seed run at ss_cold, four seeds gave no figure because an aimed step's true change landed between 10 and
60 mV: the base light sits only about 70 mV above the dark level on the column line, so a step toward dark
clipped (+150 mV aimed, +68.7 mV landed), and frames at steady light drift by up to 3 mV, which pushed 7.5 mV
aims to 10.2 mV. Fix: every excursion goes toward more light first and then back, and the small steps are aimed
at 5 mV.

## 30. front_read stopped at its brightest level at the fast corners (front_read)
The review bench compresses a 1 ms frame's light into 2.6 us (383 times the current) and was lit from its first
operating point, so the photodiode was forward-biased through the flush and ngspice stopped with "Timestep too
small" on the TX source at ff_hot, ff_hot_lv and ff_rc_high, and had not finished after 12 minutes at ss_hot.
Fix: the bench's light current starts as the flush ends, which leaves the integrated charge as it was. At ff_hot
all four levels now run and the kick is unchanged (23.6 mV 50 ns after reset).

## 31. Model's difference error had the wrong sign against the transistors (model)
The first model took a difference read's offset from the block fits (the S/H and the differencing stage driven
from sources) and left out the photodiode. Its static error after 1 ms at 70 C was +1.8 / +1.0 / +1.8 mV at tt /
ss_cold / ff_hot, worst over levels, where diff_static reads -2.8 / +3.3 / -4.4 mV, and after 10 ms it was
-7.5 / -3.5 / -10.9 mV. The blocks' offsets do not appear in the column, where switch charge and the reset
kick set the static error instead. Fix: model_gain's short read now ends a static scene with a difference read
after a 19.3 us hold, whose output sets the model's read offset, and the photodiode's dark fall, fitted from a
block run of the photodiode held at three levels and temperatures, couples into FD through the extracted pixel's
0.2 fF. The model now lies within 2.2 mV of diff_static at every level and corner. The lowest level of the
leakage fit (VDD - 0.6 V) also lay outside the follower's fitted span (VDD - 0.55 V), so the hold record could
not refer it to COL; the follower is now swept down to VDD - 0.6 V.

## 32. The noise estimate left out the OTA noise frozen at the end of autozero (cds_noise, R4-1)
The bench summed the tracking noise at OUT1 twice, the amplify noise and the kT/C of C1, C2 and Cs + Cf, and read
552 / 549 / 606 uV at tt / ss_cold / ff_hot. It counted the hold caps' kT/C twice (once inside the switch's
.noise), the second follower twice, and for the charge left on the summing node when the feedback switch opens
only kT/(Cs + Cf). Fix: the bench now counts each sample once with its own transfer to VOUT: the hold samples on
C1 and C2, the charge frozen on INN (NG V(INN) - G V(CSB) - (G/2) V(CFB) at the end of autozero, with NG and G
measured) and the continuous noise of amplify. On the circuit of that time it reads 595 / 577 / 662 uV:

| term (uV rms at COL) | tt | ss_cold | ff_hot |
|---|---|---|---|
| hold1 | 252 | 270 | 274 |
| hold2 | 253 | 270 | 275 |
| frozen | 352 | 316 | 399 |
| amp | 320 | 296 | 358 |
| total | 595 | 577 | 662 |

The design review's count (691 / 690 / 739 uV) took the frozen term as 3.015 V(INN) - 2 V(OUT1) with C1 still
tracking; that form in the same configurations gives 554 / 559 / 582 uV and totals of 688 / 688 / 737 uV, so the
bench reproduces it. The two forms differ because the charge sits on the plates: the switch between OUT1 and Cs
carries the loop's noise current, and noise that moves both plates of a capacitor together leaves its charge
alone. A transient with seeded sources in series with VCM and VREF_CDS left 45.6 uV at VOUT, against 57.2 uV
for the plate form and 189.6 uV for the OUT1 form (frozen_tran tt, 60 cycles, design-review table, section 6).
With C1 tracking in the frozen term, C1's sample would also have been counted there, once more than in hold1.

## 33. AMP did not settle to 0.1 mV by CMP (sc_diff)
amp_settle (a normal read of a 0.38 V swing with a 3 us AMP) read VOUT 281 / 593 / 215 uV short of its final
value at CMP at tt / ss_cold / ff_hot, and the row bench's new check saw VOUT move 0.17 mV from CMP to the fall of
AMP in read R4 at tt. The closed loop's time constant was 38 ns at tt against 34 ns from the OTA's loop gain
alone, because the switch in series with Cs slows the loop further. Fixed together with entry 34.

## 34. Lowering the frozen autozero noise: three attempts (sc_diff, ota, R4-12)
Goal: cds_noise at most 560 uV at every corner, with AMP settled to 0.1 mV at CMP. Figures are from the .noise and
amp_settle decks on the extracted core.

| attempt | change | vn_uv tt / ss_cold / ff_hot | settling at CMP, ss_cold | why it fell short |
|---|---|---|---|---|
| 1 | Cs and Cf units 2x, then 3x the area; OTA as before | 2x: 596 at ff_hot; 3x: 563 at ff_hot | not run | 3 uV over at ff_hot with no margin, and the old OTA already missed the settling |
| 2 | Cs, Cf 3x; input pair lvt 40/0.5 at 6 uA, tail 12 uA, sinks 10 uA | 481 (ss_cold), 522 (ff_hot) | 2.6 mV (1.9 mV without the 0.1 pF load) | closed-loop time constant 50 ns, from the switches in series with Cs and Cf and the window's load |
| 3 | Cs, Cf 2.5x (10 x 25 um units); Cs and feedback switches doubled; input pair lvt 80/0.5 at 12 uA, tail 192/2 (24 uA), sinks 16/2 (16 uA) | 462 / 468 / 507 | 46 uV | diff_static at 70 C grew from 2.8 / 3.3 / 4.4 to 7.9 / 1.0 / 10.3 mV |

Attempt 3 met the noise and the settling, but the OTA's gates on VBP (tail, 384 um2) and VBN (sinks, 64 um2)
slowed both bias lines at wake. In a normal read the reset released FD while COL was still falling to its level,
and the follower's gate capacitance dragged FD down by about 6 mV (row tt, read R2, with the tail already made
lighter: FD 1.8135 V against 1.8195 V with the first OTA); the difference read that follows resets FD later, when the bias has settled, so the drag became a static
difference error. Fix: the tail is 72/1 (24 uA, 23.6 to 24.5 uA over the corners, 72 um2) and the sinks 13/1.5
(16 uA, 15.8 to 16.9 uA, 20 um2 each), both lighter than the first OTA's. Result: 477 / 483 / 523 uV, settling
within 51 uV at CMP, diff_static 3.1 / 2.9 / 5.0 mV at 70 C, and 98.7 uW of active power at tt (73.3 before).
A 13/1.5 sink is noisier in flicker than 16/2, which costs 16 uV at ff_hot; an 11/1 sink left a smaller static
error in the row (-0.5 mV against -1.6 mV at tt) but read 536 uV at ff_hot.

## 35. The window's sampling switches pulled VOUT before AMP fell (sequencer, window, R4-2)
In difference reads CMP fell at 1.62 us, the comparators' sampling switches reclosed on VOUT and pulled it by 1.1
to 1.75 mV before AMP fell at 1.66 us, inside the window in which the datasheet gives VOUT as valid. Fix: CMP
stays high from 1.60 us until PD at 1.68 us, one tick after AMP falls, so the switches stay open while VOUT is
valid; the comparators still fire inside AMP. The row bench prints VOUT at the fall of AMP against its value at
CMP for every read and fails a read that moves more than 0.1 mV: the largest move is 0.021 mV (row, all corners).

## 36. FLAG had no load in the read benches (benches, R4-3)
The harness loaded motion and busy with 20 fF each and FLAG only with the sequencer's input bridge. FLAG now
carries 20 fF as well.

## 37. Photodiode site that nothing contacted, and a bench junction of another kind (pixel, R4-6)
The pixel reserved a 3.00 x 3.00 um deep n-well site with only TX's source on its edge, while every bench added a
2 x 2 um junction of the kit's photodiode model that no layout held, and the 12.84 um pitch rested on that site
(nwell.7). A deep n-well cannot be contacted in that space: the kit's ringed photodiode cell is 21.36 um square.
Fix: the pixel draws its photodiode as an n+ junction on the substrate, 2.2 x 2.2 um (4.84 um2, 8.8 um), whose
contact joins TX's source in li. Magic extracts it as diode_pw2nd_05v5 and the schematic carries the same device,
so LVS compares it, and the bench photodiode is now only the light current. An n-well junction was not used
because the kit has no model for it. The size is the largest square whose dark current at 70 C stays under the
former junction's, and the CPD MIM grew from 3.20 to 3.25 um to keep C_PD. With PDN held at 1.1 V
(`signoff sim signoff/pixel.toml pd_dark`, extracted pixel, TX's source included) the dark current at 70 C fell
from 1.465 to 1.409 pA at every corner, and C_PD went from 30.5, 34.9 and 26.5 fF to 30.6, 35.5 and 26.2 fF at
tt, ss_cold and ff_hot. The dark signal in 1 ms at 70 C (front_dark, extracted pixel) fell from 48.1, 41.8 and
55.7 mV to 46.1, 39.5 and 54.5 mV. At 27 C the n+ junction leaks more, 13.7 against 4.9 fA, which is still
under 0.5 mV in a 1 ms frame.

## 38. Hold nodes of adjacent S/H columns coupled by 8.24 fF (sh, R4-4)
The H1 and H2 metal4 tracks ran on the cell's two edges, so in a row of cells column k's H2 lay 0.60 um from
column k+1's H1 over about 99 um. The extracted tile of sixteen columns gave 8.24 fF between them. A metal4
guard on VSS centred on each edge, shared with the neighbour, with the 0.30 um tracks moved 0.56 um in, left
0.276 fF: the hold nodes still leave their tracks at both ends through via pads on metal1 to metal3, level with
the neighbour's pads and 0.90 um from them. Repeating the guard on metal3 left 0.129 fF. Fix: the guard runs on
metal2, metal3 and metal4 from rail to rail, with a metal1 piece beside the follower gates, and the coupling is
3.8 aF (tile extraction). Moving the pads in put them 0.25 um from the VSS metal3 sheet, against 0.40 um beside
wide metal3 (met3.3d), so the sheet now stops 1.40 um from each edge.

## 39. Tap-row implants left a gap at each S/H joint (sh, R4-5)
The four tap rows stopped 0.30 um short of each edge, so abutted cells left 0.35 um of nsdm or psdm between
their rows against 0.38 um (nsdm.1, psdm.1): 60 errors in the KLayout deck over sixteen cells placed by KLayout
as built. Magic's rules found none. Fix: the rows, their local interconnect and their implants run edge to edge
and merge with the neighbour's, and the n-well overhangs each edge by 0.18 um to enclose the n-tap rows
(diff/tap.10). Sixteen cells placed by KLayout now give no error.

## 40. The tile hid the implant gaps when Magic wrote it (tile)
The first tile script read the built cells into Magic and wrote the tile with Magic's hierarchical output, which
paints the merged implants of abutting cells into the top cell. The tile of sixteen old S/H cells therefore
passed both decks, while the same cells placed by KLayout gave the 60 errors of entry 39. Fix: the tile script
turns hierarchical output off (`cif *hier write disable`), so the tile GDS holds the cells as built and the
labels. With the old S/H it now fails nsdm.1 and psdm.1 (30 each), with the new one it passes.

## 41. logic_seq kept the old S1 and difference-reset edges (benches)
When S1 was made to end at 0.56 us and the difference-mode reset moved to 0.58-0.68 us, the sequencer and its
Icarus bench changed but the edge table of logic_seq did not, so the co-simulated deck gave three timing errors
at tt (S1 falling at 560 ns, RST_B at 580 and 680 ns, against 600, 620 and 720 ns). Fix: the table now holds the
new edges, and logic_seq gives no read or timing error over its sixteen reads.

## 42. A PMOS tap could not feed col_bias at ss_cold (col_bias, R4-10)
Each column's IBIAS now comes from a PMOS tap instead of the bench's ideal source. At ss_cold col_bias's IBIAS sat
at 1.51 V of 1.62 V, because only the PMOS half of its reference switch (W = 0.42 um, L = 2 um) conducts there and
it needs that gate drive. A 4/4 tap had 0.15 V left and gave 1.72 uA instead of 2 uA (operating point, tap into
col_bias, schematic). Fix: that PMOS is now 2/0.5, which holds IBIAS at 1.20 V, and the 3/3 tap gives 1.95 uA at
ss_cold. An lvt 1/1 switch reached 1.02 V but leaked 5.3 nA a column in power-down at ff_hot.

## 43. The held gate line jumped 120 mV at every wake (bias_ref)
The first bias_ref pulled its NMOS mirror gate to VSS in power-down while VBR was held. At the wake the mirror
gate took 0.3 to 0.4 us to charge from the 2 uA, and in that time the PMOS reference, its diode closed again,
charged VBR up by 120 to 160 mV (slice deck at ss_cold, schematic), so the far column's sink current settled
within 1 % only after 0.49 us. Fix: the mirror gate is held as well (MN1's diode opens in power-down) and a series
switch breaks the reference branch instead, so both halves resume together. The far column's sink now settles in
0.39 us against 0.37 us with an ideal source (slice_bias, ss_cold).

## 44. Point-to-point ringing in the slice bias deck (bench)
With the trapezoidal rule the sink current through the ideal 0.6 V column-line source alternated by 0.3 uA from
one time point to the next for as long as the run lasted, and the settling times read 1.2 to 1.6 us. Fix: the
deck uses gear integration, and the settling time of col_bias on an ideal source is 0.37 us at ss_cold.

## 45. The bias taps added read noise (bias_ref, cds_noise)
With the 2 uA coming from a tap on VBR instead of the bench's noiseless source, cds_noise at tt rose from 483 uV
(the cds_noise deck with an ideal 2 uA source in the tap's place) to 531 uV. Holding VBR with a voltage source gave
495 uV, so the reference's noise on VBR carried most of the rise and the tap itself about 12 uV. Fix, partial: the reference
runs four copies of the tap at 2 uA each from a 1:4 mirror, which cuts the noise power of MPR and MN2 on VBR by
four and gives 523 uV (`signoff sim signoff/column.toml cds_noise --corner tt`, schematic bias). MN1's noise is
mirrored up by the same ratio, so it is not reduced. In the slice this noise is common to the sixteen columns.

## 46. RST_B's ramp left the reset on at TX with sixteen pixels on the line (row_drv, R4-13, R5-5)
The ramp of entry 28 (a W = 0.42, L = 11 um starve into a 4 x 4 um MIM) was set for one pixel's few fF. With
the slice's load on the line, sixteen reset gates and 205 um of metal (about 120 fF; row_load in the column), RST_B
stood at 0.46 V in the column and 0.56 V in the slice when TX rose in the difference read at ss_cold, against a
working level of 1.10 V, and the reset PMOS carried 0.6 uA with FD 0.5 V below VDD: the transferred charge would go
to VDD (row_line, schematic driver, extracted pixels). The working level is RST_B at which the pixel's reset PMOS,
source at VDD and drain 0.5 V below, carries 10 pA, which takes 0.2 mV from FD over the 0.48 us from TX to the end
of S2: 1.10 V at ss_cold (VDD - 0.52 V), 1.36 V at tt, 1.65 V at ff_hot, 1.27 V at ss and 70 C. Fix: no ramp MIM
(the cap corners, high at ss_cold and low at ff_hot, would widen the spread), and the starve at W/L = 1.4/20 with
its gate on VSS. RST_B at TX is 1.28 / 1.65 / 1.89 V at ss_cold / tt / ff_hot in the column (1.44 / 1.81 / 2.07 V in
the slice, where TX couples 1.08 fF a pitch into RST_B), the kick 14.8 / 18.5 / 21.3 mV, and column and slice agree
within 0.03 mV of kick and 5 mV of RST_B before TX moves (row_line).

## 47. A starve sized at ss_cold missed the working level at ss and 70 C (row_drv)
W/L = 1.3/20 put RST_B at 1.22 V at TX at ss_cold, but at ss and 70 C the reset PMOS's subthreshold current raises
the working level to 1.27 V, and RST_B reached 1.266 V there (12 pA). pixel_hold and diff_static run the ss corner
at 70 C. Fix: W = 1.4 um, 1.31 V against 1.27 V at ss and 70 C, for 0.4 mV more kick at ff_hot (21.3 mV).

## 48. Two long starves in series stepped RST_B with their channel charge (row_drv)
A starve of two W = 2.6, L = 20 um devices in series (W/L as 1.3/20) holds about four times the channel charge of one,
and on release that charge lands on RST_B as a step: the kick at ff_hot rose to 30.6 mV (26.3 mV at W = 2.2). Fix: one
device, L = 20 um (the kit's longest bin; L = 22 um has no model). Its channel charge still starts the ramp fast and
its top is slow, so at equal RST_B at TX at ss_cold it kicks about 2 mV less at ff_hot than L = 11 um (20.9 against
22.8 mV at 1.22 V).

## 49. A woken slice read came out 2 mV from an awake one at ss_cold (col_bias, seq)
In slice_row the CDS output of a read woken from power-down, against the same light read with the slice held
awake, was 1.97 to 2.19 mV low at ss_cold (0.63 to 0.71 mV at tt, 0.47 to 0.55 mV at ff_hot), so slice_wake had
no figure there. FD after the normal-mode reset sat 2.5 mV higher in the woken read and the column line was
still moving when S1 ended: the column sink wakes with col_bias, and the reset was released 0.16 us after PD
while the sink settled over 0.4 us. With col_bias kept on through power-down (a test copy) the two reads agreed
within 0.21 to 0.28 mV, the share of the photodiode's lag between two successive reads. A col_bias run at
4 uA from a 6/3 tap, meant to wake it twice as fast, made it worse (2.62 to 2.92 mV at ss_cold). Fix: the
sequencer wakes the column for 15 ticks (0.30 us) with the row selected before the reset, so the read lasts
1.98 us. The woken read is now 0.20 to 0.30 mV from the awake one at ss_cold, and slice_wake is 1.753 / 1.749 /
1.756 us at tt / ss_cold / ff_hot (slice_row). The single column's wake bench had shown its woken read within 3 uV of
its awake twin at ss_cold before the fix, so it did not see this.

## 50. Benches that held the old read's times (benches)
When the read grew to 1.98 us, the benches that still carried fixed times of the 1.68 us read failed. The motion
bench's calibration samplers tracked COL at 1.22 to 1.28 us, now inside TX, and 13 of its 30 seeded runs gave no
figure in the first CI run; the wake and power benches looked for PD's release 1.5 us before S2 fell, now 1.58 us,
and found none. Fix: the samplers track 1.52 to 1.58 us, and the search starts 1.9 us before S2 falls. The same
CI run showed that the motion bench took a wake output of -3e-10 V for a missing sample; a missing sample is now
its -1 marker only. The sampling markers of every read bench now come from the sequencer's own edges.
