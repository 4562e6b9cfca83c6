// =============================================================================
// seq.sv: row-read sequencer of the column
// =============================================================================
//
// One row read runs 99 ticks of the 50 MHz clock from power-down release and
// then returns to power-down. The first 15 ticks only wake the column: the
// row is selected and the biases settle before the reset and the first
// sample, since a reset released while the column sink is still waking leaves
// FD and the first sample off by up to 1 mV at ss_cold. Every control is a register, so each edge lands
// exactly on a clock edge.
//
// Flush and mask rule. After rst_n or a restart pulse every read is a flush
// row (RST_B low across TX, no sampling, FLAGs ignored) until the frame input
// has been seen twice, so the first frame that begins after the restart is
// flushed from row 0 to its last row. The next two frames read normally with
// every moved bit held at 0, because their difference reads compare against an
// FD that has not yet received two equal transfers. The FLAGs are used from the
// third frame on. A restart inside a frame starts the rule again. The rule is
// the same for all sixteen columns, since they share the rows.

module seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        mode,
    input  logic [15:0] flag,
    input  logic        restart,
    input  logic        frame,
    output logic        pd,
    output logic        sel,
    output logic        rst_b,
    output logic        tx,
    output logic        s1,
    output logic        s2,
    output logic        az,
    output logic        amp,
    output logic        cmp,
    output logic        mode_q,
    output logic [15:0] moved,
    output logic        wake,
    output logic        busy
);

    // -------------------------------------------------------------------------
    // Row timing in ticks of 20 ns from power-down release
    // -------------------------------------------------------------------------
    localparam logic [6:0] RESET_ON        = 7'd17;  // 0.34 us
    localparam logic [6:0] RESET_OFF       = 7'd23;  // 0.46 us
    localparam logic [6:0] S1_ON           = 7'd25;  // 0.50 us
    localparam logic [6:0] AZ_ON           = 7'd30;  // 0.60 us
    localparam logic [6:0] S1_OFF          = 7'd43;  // 0.86 us
    localparam logic [6:0] DIFF_RESET_ON   = 7'd44;  // 0.88 us
    localparam logic [6:0] DIFF_RESET_OFF  = 7'd49;  // 0.98 us
    localparam logic [6:0] TX_ON           = 7'd55;  // 1.10 us
    localparam logic [6:0] TX_OFF          = 7'd63;  // 1.26 us
    localparam logic [6:0] S2_ON           = 7'd63;  // 1.26 us
    localparam logic [6:0] FLUSH_RESET_OFF = 7'd67;  // 1.34 us
    localparam logic [6:0] S2_OFF          = 7'd79;  // 1.58 us
    localparam logic [6:0] AZ_OFF          = 7'd79;  // 1.58 us
    localparam logic [6:0] AMP_ON          = 7'd80;  // 1.60 us
    localparam logic [6:0] CMP_ON          = 7'd95;  // 1.90 us
    localparam logic [6:0] CMP_OFF         = 7'd99;  // 1.98 us, with PD
    localparam logic [6:0] AMP_OFF         = 7'd98;  // 1.96 us
    localparam logic [6:0] LAST_TICK       = 7'd98;  // power-down at 1.98 us

    // Frames seen since the restart: 0-1 flush, 2-3 masked, 4 sampled
    localparam logic [2:0] FIRST_READ_FRAME   = 3'd2;
    localparam logic [2:0] FIRST_SAMPLE_FRAME = 3'd4;

    logic [6:0]  tick;
    logic [6:0]  tick_next;
    logic        busy_next;
    logic        accept;
    logic [2:0]  frames;
    logic [2:0]  frames_next;
    logic        flush_q;
    logic        sample_q;
    logic        mode_next;
    logic        flush_next;
    logic [15:0] moved_next;

    function automatic logic in_window(input logic [6:0] t, input logic [6:0] on,
                                       input logic [6:0] off);
        return (t >= on) && (t < off);
    endfunction

    // -------------------------------------------------------------------------
    // Read start and tick count
    // -------------------------------------------------------------------------
    assign accept = !busy && start;

    always_comb begin
        busy_next = busy;
        tick_next = tick;
        if (accept) begin
            busy_next = 1'b1;
            tick_next = 7'd0;
        end else if (busy) begin
            if (tick == LAST_TICK) begin
                busy_next = 1'b0;
                tick_next = 7'd0;
            end else begin
                tick_next = tick + 7'd1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Frame count since the restart
    // -------------------------------------------------------------------------
    always_comb begin
        frames_next = frames;
        if (accept && frame && frames != FIRST_SAMPLE_FRAME)
            frames_next = frames + 3'd1;
        if (restart)
            frames_next = (accept && frame) ? 3'd1 : 3'd0;
    end

    assign mode_next  = accept ? mode : mode_q;
    assign flush_next = accept ? (frames_next < FIRST_READ_FRAME) : flush_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy     <= 1'b0;
            tick     <= 7'd0;
            frames   <= 3'd0;
            mode_q   <= 1'b0;
            flush_q  <= 1'b1;
            sample_q <= 1'b0;
        end else begin
            busy   <= busy_next;
            tick   <= tick_next;
            frames <= frames_next;
            mode_q <= mode_next;
            flush_q <= flush_next;
            if (restart)
                sample_q <= 1'b0;
            else if (accept)
                sample_q <= mode && (frames_next >= FIRST_SAMPLE_FRAME);
        end
    end

    // -------------------------------------------------------------------------
    // Control outputs, registered from the next tick
    // -------------------------------------------------------------------------
    // Idle: powered down, row deselected, reset off, every switch open
    localparam logic [8:0] IDLE = 9'b1_0_1_0_0_0_0_0_0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {pd, sel, rst_b, tx, s1, s2, az, amp, cmp} <= IDLE;
        end else if (!busy_next) begin
            {pd, sel, rst_b, tx, s1, s2, az, amp, cmp} <= IDLE;
        end else begin
            pd  <= 1'b0;
            sel <= 1'b1;
            tx  <= in_window(tick_next, TX_ON, TX_OFF);
            if (flush_next) begin
                // PD and FD held at reset across the transfer
                rst_b <= !in_window(tick_next, RESET_ON, FLUSH_RESET_OFF);
                s1    <= 1'b0;
                s2    <= 1'b0;
                az    <= 1'b0;
                amp   <= 1'b0;
                cmp   <= 1'b0;
            end else begin
                rst_b <= mode_next ? !in_window(tick_next, DIFF_RESET_ON, DIFF_RESET_OFF)
                                   : !in_window(tick_next, RESET_ON, RESET_OFF);
                s1    <= in_window(tick_next, S1_ON, S1_OFF);
                s2    <= in_window(tick_next, S2_ON, S2_OFF);
                az    <= in_window(tick_next, AZ_ON, AZ_OFF);
                amp   <= in_window(tick_next, AMP_ON, AMP_OFF);
                // CMP stays high until PD, a tick after AMP falls: the window's
                // sampling switches would pull VOUT if they reclosed inside AMP.
                cmp   <= mode_next && in_window(tick_next, CMP_ON, CMP_OFF);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Motion result of each column, taken when AMP opens
    // -------------------------------------------------------------------------
    // The FLAGs are asynchronous but were latched by the comparators at CMP,
    // three ticks earlier, so they are stable here. Wake is registered from the
    // same next value rather than decoded from moved, so it cannot glitch when
    // one column clears as another sets.
    always_comb begin
        moved_next = moved;
        if (restart)
            moved_next = '0;
        else if (busy && tick == AMP_OFF - 7'd1 && !flush_q)
            moved_next = sample_q ? flag : '0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            moved <= '0;
            wake  <= 1'b0;
        end else begin
            moved <= moved_next;
            wake  <= |moved_next;
        end
    end

endmodule
