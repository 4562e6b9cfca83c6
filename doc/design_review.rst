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
