* =============================================================================
* seq_drive.spice: co-simulated sequencer with its bridges and buffers
* =============================================================================
*
* Needs `make cosim`, supplies vdd and 0, and .param vdd. The including deck
* drives the inputs (through a source resistor) and loads the outputs.
*
*   node      dir  meaning
*   clk_en    in   clock gate, low parks the clock (must start low)
*   rst_n     in   asynchronous reset, active low
*   start     in   row read request
*   mode_req  in   mode of the requested read (1 = difference)
*   flag0 .. flag15
*             in   window comparator FLAG of each column
*   restart   in   restart of the flush rule
*   frame     in   first row of a frame
*   clk       out  the sequencer's clock (fclk, 50 MHz), 1 ns edges
*   pd sel rst_b tx s1 s2 az amp cmp mode busy
*             out  sequencer controls, each from a sky130_fd_sc_hd__buf_2
*   moved0 .. moved15
*             out  motion of each column after the mask, buffered alike
*   wake      out  OR of moved0 .. moved15, buffered alike
*
* Outputs move 20 ns ticks after the clock's rising edge plus the buffer
* delay (about 0.1 ns).

* -----------------------------------------------------------------------------
* Clock
* -----------------------------------------------------------------------------
* A NAND with its output fed back oscillates at fclk while clk_en is
* high and stops with clk high, so a parked clock adds no time points. The
* sequencer takes it digitally: a round trip through an analog node would
* move its edges by up to the ramp time, with the time step.
aclk_gate [clk_en] [clk_en_d] seq_in_bridge
aclk_osc  [clk_en_d clk_d] clk_d seq_clk_nand
aclk_out  [clk_d] [clk] seq_out_bridge
.param fclk=50e6
.model seq_clk_nand d_nand rise_delay={0.5/fclk} fall_delay={0.5/fclk} input_load=1f

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
aseq_in [rst_n start mode_req
+        flag15 flag14 flag13 flag12 flag11 flag10 flag9 flag8
+        flag7 flag6 flag5 flag4 flag3 flag2 flag1 flag0
+        restart frame]
+       [rst_n_d start_d mode_req_d
+        flag15_d flag14_d flag13_d flag12_d flag11_d flag10_d flag9_d flag8_d
+        flag7_d flag6_d flag5_d flag4_d flag3_d flag2_d flag1_d flag0_d
+        restart_d frame_d] seq_in_bridge
* Equal delays: with unequal ones a glitch shorter than their difference
* schedules its rising edge ahead of its falling one and leaves the input low.
.model seq_in_bridge adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
+                    rise_delay=100p fall_delay=100p

* -----------------------------------------------------------------------------
* Sequencer
* -----------------------------------------------------------------------------
* Each bracket list starts at its vector's most significant bit, so flag15
* and moved15 come ahead of flag0 and moved0.
aseq [clk_d rst_n_d start_d mode_req_d
+     flag15_d flag14_d flag13_d flag12_d flag11_d flag10_d flag9_d flag8_d
+     flag7_d flag6_d flag5_d flag4_d flag3_d flag2_d flag1_d flag0_d
+     restart_d frame_d]
+    [pd_d sel_d rst_b_d tx_d s1_d s2_d az_d amp_d cmp_d mode_d
+     moved15_d moved14_d moved13_d moved12_d moved11_d moved10_d moved9_d moved8_d
+     moved7_d moved6_d moved5_d moved4_d moved3_d moved2_d moved1_d moved0_d
+     wake_d busy_d]
+    seq_model
.model seq_model d_cosim simulation="$ROOT/build/cosim/seq_cosim.so" delay=200p

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------
aseq_out [pd_d sel_d rst_b_d tx_d s1_d s2_d az_d amp_d cmp_d mode_d
+         moved15_d moved14_d moved13_d moved12_d moved11_d moved10_d moved9_d moved8_d
+         moved7_d moved6_d moved5_d moved4_d moved3_d moved2_d moved1_d moved0_d
+         wake_d busy_d]
+        [pd_a sel_a rst_b_a tx_a s1_a s2_a az_a amp_a cmp_a mode_a
+         moved15_a moved14_a moved13_a moved12_a moved11_a moved10_a moved9_a moved8_a
+         moved7_a moved6_a moved5_a moved4_a moved3_a moved2_a moved1_a moved0_a
+         wake_a busy_a]
+        seq_out_bridge
.model seq_out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                     input_load=1f t_rise=1n t_fall=1n

xbuf_pd      pd_a       0 0 vdd vdd pd      sky130_fd_sc_hd__buf_2
xbuf_sel     sel_a      0 0 vdd vdd sel     sky130_fd_sc_hd__buf_2
xbuf_rst_b   rst_b_a    0 0 vdd vdd rst_b   sky130_fd_sc_hd__buf_2
xbuf_tx      tx_a       0 0 vdd vdd tx      sky130_fd_sc_hd__buf_2
xbuf_s1      s1_a       0 0 vdd vdd s1      sky130_fd_sc_hd__buf_2
xbuf_s2      s2_a       0 0 vdd vdd s2      sky130_fd_sc_hd__buf_2
xbuf_az      az_a       0 0 vdd vdd az      sky130_fd_sc_hd__buf_2
xbuf_amp     amp_a      0 0 vdd vdd amp     sky130_fd_sc_hd__buf_2
xbuf_cmp     cmp_a      0 0 vdd vdd cmp     sky130_fd_sc_hd__buf_2
xbuf_mode    mode_a     0 0 vdd vdd mode    sky130_fd_sc_hd__buf_2
xbuf_moved0  moved0_a   0 0 vdd vdd moved0  sky130_fd_sc_hd__buf_2
xbuf_moved1  moved1_a   0 0 vdd vdd moved1  sky130_fd_sc_hd__buf_2
xbuf_moved2  moved2_a   0 0 vdd vdd moved2  sky130_fd_sc_hd__buf_2
xbuf_moved3  moved3_a   0 0 vdd vdd moved3  sky130_fd_sc_hd__buf_2
xbuf_moved4  moved4_a   0 0 vdd vdd moved4  sky130_fd_sc_hd__buf_2
xbuf_moved5  moved5_a   0 0 vdd vdd moved5  sky130_fd_sc_hd__buf_2
xbuf_moved6  moved6_a   0 0 vdd vdd moved6  sky130_fd_sc_hd__buf_2
xbuf_moved7  moved7_a   0 0 vdd vdd moved7  sky130_fd_sc_hd__buf_2
xbuf_moved8  moved8_a   0 0 vdd vdd moved8  sky130_fd_sc_hd__buf_2
xbuf_moved9  moved9_a   0 0 vdd vdd moved9  sky130_fd_sc_hd__buf_2
xbuf_moved10 moved10_a  0 0 vdd vdd moved10 sky130_fd_sc_hd__buf_2
xbuf_moved11 moved11_a  0 0 vdd vdd moved11 sky130_fd_sc_hd__buf_2
xbuf_moved12 moved12_a  0 0 vdd vdd moved12 sky130_fd_sc_hd__buf_2
xbuf_moved13 moved13_a  0 0 vdd vdd moved13 sky130_fd_sc_hd__buf_2
xbuf_moved14 moved14_a  0 0 vdd vdd moved14 sky130_fd_sc_hd__buf_2
xbuf_moved15 moved15_a  0 0 vdd vdd moved15 sky130_fd_sc_hd__buf_2
xbuf_wake    wake_a     0 0 vdd vdd wake    sky130_fd_sc_hd__buf_2
xbuf_busy    busy_a     0 0 vdd vdd busy    sky130_fd_sc_hd__buf_2
