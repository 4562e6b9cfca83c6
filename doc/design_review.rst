===============================================================================
design_review.rst: faults found in the column plan and their cover
===============================================================================

1. Result
=========

Two design reviews of the plan, before circuit work, worked concrete cases
through it. The table below keeps each fault that held for the plan, its
severity, the fix now in the design and the test or run that covers it. No
requirement was eased. The figures of the runs are in the design-review table,
section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - pfet_01v8 buffers need Vsg of about 1.13 V, so OUT would pass VDD at the
       reset level at ss_cold and the load would leave saturation
     - high
     - pfet_01v8_lvt followers (W*L >= 50 um^2), COL at reset <= 0.62 V at
       ss_cold, >= 100 mV top margin
     - sh sweep at three corners; cds_lin at ss_cold
   * - D2
     - ngspice's default gmin across every junction drains FD by about 0.2 V in
       1 ms at 70 C, far above the real leakage
     - high
     - every hold deck sets gmin = 1e-16 and prints it
     - diff_static dark at 70 C for gmin 1e-12 to 1e-18
   * - D3
     - a fast RST_B edge leaves 40-160 mV of channel charge on FD above VDD
     - high
     - RST_B rises as a >= 20 ns ramp, minimum-width reset, C_FD about 20 fF,
       difference-mode reset ends before TX
     - V(FD) - VDD 50 ns after reset at each corner; diff_static dark
   * - D4
     - one minimal n+ FD junction leaks about 70 fA at 70 C, so the leakage
       budget held only by cancelling it against the reset's p+ junction
     - high
     - leakage budgeted one-sided, C_FD about 20 fF with a MIM share
     - pixel hold at 70 C from three FD levels with each junction's current
   * - D5
     - the motion window's shares summed to 28 of 25 mV, and a bench judging
       each read by its own measured change cannot see a drifting static pixel
     - high
     - true change from the fresh signals of two frames, aimed steps from a
       calibration in the same deck, fixed and random errors summed apart
     - tests of the motion judgement; motion at ff_hot with +-20 and +-50 mV
   * - D6
     - S2 end, AZ end and AMP start shared one clock edge, so their order
       flipped with corner
     - medium
     - one 20 ns tick of non-overlap, AZ feedback switch opens first, CMP
       inside AMP
     - row bench with +-1 ns of extra driver skew
   * - D7
     - at power-up the photodiode sits near 0 V, so the first difference read
       carries extra charge and raises a false wake
     - high
     - flush rows and a FLAG mask after every restart (see R2-1, R2-2)
     - diff_static at mid light with and without the flush
   * - D8
     - transfer from the non-pinned photodiode ends in subthreshold, so the
       residue depends on the last frame
     - medium
     - rows measured in steady state, VOUT taken against the swing on COL
     - cds_lin with 1 and with 8 preconditioning frames
   * - D9
     - 128 rows in a 15.6 us slot give a 2 ms frame, outside the 1 ms hold
       that the rows test
     - medium
     - 7.8 us slot, column awake about 22 % of the time
     - seq_bench: the 1.0 ms hold asserted on every held read
   * - D10
     - the autozero phase puts the OTA in unity feedback, its worst phase
       margin, and the stability row named only the amplify loop
     - medium
     - the stability row takes the worse of both configurations
     - ota_loop at every corner
   * - D11
     - photodiode dark current at 70 C eats range and can saturate the
       photodiode in a 10 ms hold
     - medium
     - photodiode geometry stated once, dark signal booked per frame, longest
       frame interval stated in the datasheet
     - photodiode alone at 70 C, 1 ms and 10 ms of dark
   * - R2-1
     - the flush and the FLAG mask covered one row: in a 128-row column, rows
       3 to 127 were read in difference mode against an FD never written, so
       a static scene could wake the imager after power-up or a pause
     - high
     - after a restart every row read is a flush until a whole frame has been
       flushed, then FLAG is masked for two complete frames, counted with a
       frame-start input
     - sequencer restart test with several independent row states
   * - R2-2
     - the gap detector needed the frame length, which the sequencer lacks:
       a burst read every 10 ms flushed the held values every frame, and a
       stopped clock (as the hold benches use) hid a long gap altogether
     - high
     - no gap timer; an explicit restart input from the controller that knows
       the frame interval
     - sequencer restart test: 10 ms hold with the clock running, restart
       after a stopped clock

2. Review of the slice plan
===========================

The plan of the sixteen-column slice was reviewed twice against the built
cells, with short decks of them. The table below keeps each fault, its
severity, the fix in the design and the run that covers it. The figures of the
runs are in the design-review table, section 8.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R4-10
     - one col_bias recharging sixteen columns' bias gates (VBP about
       6,300 um^2 of gate) from 8 uA is far from its value 1.6 us after
       release, so every read of a powered-down slice fails
     - high
     - a col_bias in each column, fed by a PMOS tap (3/3) on one gate line
       VBR; bias_ref sets VBR from the bench's 2 uA and holds it on its gates
       and a 1 pF MIM through power-down, so the taps give their current at
       the wake
     - slice_bias at ss_cold and ff_hot (12 ms power-down); slice_row's
       slice_wake at three corners
   * - R4-11
     - sixteen full columns cost about 190 single-column reads, far past
       CI's time
     - high
     - slice_row in CI with columns 13 to 15 whole and the window of columns
       0 to 12 lumped on the threshold lines; sixteen whole columns, the FPN
       and the clock sweep as make targets with recorded results
     - slice_row (CI, three corners); make slice-full, slice-fpn
   * - R4-12
     - the noise goal is met only by larger Cs and Cf together with a
       lower-noise OTA, judged at ff_hot
     - medium
     - both levers taken at the previous step; the bias taps added here are
       counted in cds_noise
     - cds_noise at three corners (CI)
   * - R4-13
     - with sixteen pixels on RST_B the old ramp reaches 0.27 V at TX at
       ss_cold, so the reset is still on when the charge moves
     - high
     - S1 ends two ticks earlier and the difference-mode reset runs 120 ns
       before TX (0.86 us and 0.88-0.98 us from the PD release, after the 15
       wake ticks that the slice's wake added); the starve is a W/L = 1.4/20
       um PMOS with no ramp MIM
     - row_line at three corners and at ss, 70 C: RST_B at TX against the
       reset PMOS's working level
   * - R5-1
     - a starve sized for sixteen pixels steps RST_B on a single column's one
       pixel and kicks FD by 116 mV at ff_hot
     - high
     - the single column carries row_load, the other fifteen pixels' gates
       and their fifteen pitches of metal, so column and slice ramp alike
     - row_line: the FD kick in the column and in the slice at three corners;
       pixel_hold prints its kick and RST_B at TX
   * - R5-2
     - the lumping check compared a mismatched slice_full victim with a
       nominal slice_row one (S/H pair sigma 2.13 mV)
     - medium
     - slice_full runs at nominal and is compared with slice_row; the FPN
       comes from slice_fpn under fixed mismatch seeds
     - make slice-full against slice_row; make slice-fpn
   * - R5-3
     - an awake twin of three full columns would double the slice bench
     - medium
     - the awake reference is a later read of the same light in the same
       deck, with the slice's PD held low by the bench from inside the woken
       read to the end of the reference read
     - slice_row's settle_us
   * - R5-4
     - two moving neighbours out of fifteen hide the shared lines' worst case
     - medium
     - the lumped columns keep their pixel, sink, S/H and differencing stage
       with their own light, and every column but the victim moves by
       100 mV or more in the difference read; layout coupling between
       columns rests on the tile's crosstalk row
     - slice_row: change_mv of every column, the victim's difference, the
       threshold move at the decision
   * - R5-5
     - the plan misquoted the ramp that it replaced
     - low
     - the plan's sentence corrected; the starve sized for the lowest ff_hot
       kick that still reaches the working level at TX at ss_cold and at ss,
       70 C
     - row_line
