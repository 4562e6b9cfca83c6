// =============================================================================
// seq_rows_tb.sv: flush and mask rule over 128 rows
// =============================================================================
//
// A controller reads a 128-row column through the sequencer (7.8 us slots,
// about 1 ms frames). Each row's FD state is built only from what the
// sequencer's outputs do during that row's read:
//   flush       RST_B low across the TX pulse, no S1/S2/AZ/AMP/CMP
//   normal      RST_B low, S1, TX, S2, AMP; no CMP
//   difference  S1, RST_B low, TX, S2, AMP, CMP rising inside AMP and
//               falling after it
// Every read raises all sixteen FLAGs but one (column row mod 16), so MOVED
// after a read equals that pattern exactly when the sequencer used the FLAGs.
//
// Checks after each read:
//   (a) MOVED only on a difference read of a row flushed since the restart
//       whose last two transfers came in the two frames just before
//   (b) a row's first read after a restart is a flush; no MOVED anywhere
//       until all 128 rows are flushed
//   (c) MOVED on every difference read that (a) allows
//   (d) no output X or Z from reset on
//   (e) flush exactly while fewer than two frames began since the restart
//   (f) the read has a legal shape and the requested mode
//   (g) outputs quiet between reads
//   (h) MOVED is the read's FLAGs or 0, and WAKE is its OR
// Each scenario also checks its totals of unmasked and flush reads.
//
// Prints one line per failed check, then `failures = N` and `checks = M`.

`timescale 1ns / 1ps

module seq_rows_tb;

    // -------------------------------------------------------------------------
    // Column and timing
    // -------------------------------------------------------------------------
    localparam int ROWS       = 128;
    localparam int SLOT       = 390;        // clocks per row, 7.8 us
    localparam int FLAG_HOLD  = 105;        // clocks of FLAG high per read
    localparam int TRACE_MAX  = 120;        // longest legal read window
    localparam int GAP_CLOCKS = 500_000;    // 10 ms hold, clock running
    localparam int STOP_NS    = 2_000_000;  // 2 ms with the clock parked

    // Read kinds
    localparam int K_BAD    = 0;
    localparam int K_FLUSH  = 1;
    localparam int K_NORMAL = 2;
    localparam int K_DIFF   = 3;

    // Mode patterns of a frame
    localparam int P_DIFF   = 0;            // all difference
    localparam int P_NORMAL = 1;            // all normal
    localparam int P_MIXED  = 2;            // every fourth row normal

    // Traced signals
    localparam int T_TX  = 0;
    localparam int T_S1  = 1;
    localparam int T_S2  = 2;
    localparam int T_AZ  = 3;
    localparam int T_AMP = 4;
    localparam int T_CMP = 5;
    localparam int T_RST = 6;               // RST_B low
    localparam int NSIG  = 7;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    logic        clk     = 1'b1;
    logic        clk_run = 1'b1;
    logic        rst_n   = 1'b1;
    logic        start   = 1'b0;
    logic        mode    = 1'b1;
    logic [15:0] flag    = '0;
    logic        restart = 1'b0;
    logic        frame   = 1'b0;

    logic pd, sel, rst_b, tx, s1, s2, az, amp, cmp, mode_q, wake, busy;
    logic [15:0] moved;

    seq dut (
        .clk(clk), .rst_n(rst_n), .start(start), .mode(mode), .flag(flag),
        .restart(restart), .frame(frame),
        .pd(pd), .sel(sel), .rst_b(rst_b), .tx(tx), .s1(s1), .s2(s2),
        .az(az), .amp(amp), .cmp(cmp), .mode_q(mode_q), .moved(moved),
        .wake(wake), .busy(busy)
    );

    // 50 MHz; a stopped clock parks high, as the ngspice clock gate does
    always begin
        #10;
        if (clk_run)
            clk = ~clk;
        else
            clk = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Score
    // -------------------------------------------------------------------------
    int    failures = 0;
    int    checks   = 0;
    string scen     = "reset";

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL [%s] %t: %s", scen, $realtime, what);
        end
    endfunction

    // -------------------------------------------------------------------------
    // Controller state
    // -------------------------------------------------------------------------
    int frame_no    = 0;    // frames begun since power-up
    int frames_seen = 0;    // frames begun since the restart
    int epoch       = 0;    // restarts and resets so far

    // Request of the current read
    int req_row, req_frame, req_epoch;
    bit req_mode, req_flush;
    bit [15:0] req_flags;

    // -------------------------------------------------------------------------
    // Row model, rebuilt from the outputs
    // -------------------------------------------------------------------------
    bit row_flushed [ROWS];     // flushed since the restart
    int row_reads   [ROWS];     // reads since the restart
    int row_last    [ROWS];     // frame of the last transfer since the flush
    int row_prev    [ROWS];     // frame of the one before

    int scen_unmasked = 0;
    int scen_flushes  = 0;

    // Restart or reset seen by the model
    function automatic void model_restart();
        epoch++;
        frames_seen = 0;
        for (int r = 0; r < ROWS; r++) begin
            row_flushed[r] = 1'b0;
            row_reads[r]   = 0;
            row_last[r]    = -1;
            row_prev[r]    = -1;
        end
    endfunction

    function automatic bit all_flushed();
        for (int r = 0; r < ROWS; r++)
            if (!row_flushed[r])
                return 1'b0;
        return 1'b1;
    endfunction

    // -------------------------------------------------------------------------
    // Output monitor, sampled mid-cycle
    // -------------------------------------------------------------------------
    bit x_armed  = 1'b0;
    bit x_seen   = 1'b0;
    bit idle_bad = 1'b0;
    bit in_read  = 1'b0;
    bit read_bad = 1'b0;
    int t_read   = 0;

    int            n_rise  [NSIG];
    int            first_t [NSIG];
    int            last_t  [NSIG];
    bit [NSIG-1:0] prev_v;
    logic [27:0]   outs;

    assign outs = {pd, sel, rst_b, tx, s1, s2, az, amp, cmp, mode_q, moved, wake, busy};

    function automatic void trace_clear();
        for (int i = 0; i < NSIG; i++) begin
            n_rise[i]  = 0;
            first_t[i] = -1;
            last_t[i]  = -1;
        end
        prev_v   = '0;
        t_read   = 0;
        read_bad = 1'b0;
    endfunction

    // Edges only; a pulse still high at the end closes there
    function automatic void trace_edges(input bit [NSIG-1:0] v);
        for (int i = 0; i < NSIG; i++) begin
            if (v[i] && !prev_v[i]) begin
                n_rise[i]++;
                if (first_t[i] < 0)
                    first_t[i] = t_read;
            end
            if (!v[i] && prev_v[i])
                last_t[i] = t_read - 1;
        end
        prev_v = v;
    endfunction

    function automatic void trace_step();
        bit [NSIG-1:0] v;
        v = {!rst_b, cmp, amp, az, s2, s1, tx};
        if (v != prev_v)
            trace_edges(v);
        if (sel !== 1'b1 || busy !== 1'b1)
            read_bad = 1'b1;
        t_read++;
    endfunction

    function automatic bit one(input int i);
        return n_rise[i] == 1;
    endfunction

    function automatic bit none(input int i);
        return n_rise[i] == 0;
    endfunction

    function automatic int classify();
        if (read_bad || t_read > TRACE_MAX)
            return K_BAD;
        // Flush: PD and FD held at reset across the whole transfer
        if (none(T_S1) && none(T_S2) && none(T_AZ) && none(T_AMP) && none(T_CMP)
            && one(T_TX) && one(T_RST)
            && first_t[T_RST] <= first_t[T_TX] && last_t[T_RST] >= last_t[T_TX])
            return K_FLUSH;
        // Read: one transfer between the two samples, reset clear of it
        if (one(T_S1) && one(T_S2) && one(T_TX) && one(T_RST) && one(T_AZ)
            && one(T_AMP)
            && last_t[T_S1] < first_t[T_TX] && last_t[T_TX] < first_t[T_S2]
            && last_t[T_S2] < first_t[T_AMP] && last_t[T_RST] < first_t[T_TX]) begin
            if (none(T_CMP) && last_t[T_RST] < first_t[T_S1])
                return K_NORMAL;
            if (one(T_CMP) && first_t[T_RST] > last_t[T_S1]
                && first_t[T_CMP] > first_t[T_AMP] && first_t[T_CMP] <= last_t[T_AMP]
                && last_t[T_CMP] > last_t[T_AMP])
                return K_DIFF;
        end
        return K_BAD;
    endfunction

    function automatic string kind_name(input int k);
        case (k)
            K_FLUSH:  return "flush";
            K_NORMAL: return "normal";
            K_DIFF:   return "difference";
            default:  return "malformed";
        endcase
    endfunction

    // Checks at the end of one row read
    function automatic void read_done();
        int    r, f, k;
        bit    allowed, m;
        string at;

        r  = req_row;
        f  = req_frame;
        trace_edges('0);
        k  = classify();
        m  = (moved === req_flags);
        at = $sformatf("row %0d frame %0d", r, f);

        // (h)
        check(m || moved === '0,
              $sformatf("%s: MOVED is %h with FLAGs %h", at, moved, req_flags));
        check(wake === |moved, $sformatf("%s: WAKE is %b with MOVED %h", at, wake, moved));

        // (d) (g)
        check(!x_seen, {at, ": output X or Z"});
        check(!idle_bad, {at, ": outputs not quiet before the read"});
        x_seen   = 1'b0;
        idle_bad = 1'b0;

        // (f)
        check(k != K_BAD, {at, ": read is neither flush, normal nor difference"});
        if (k == K_NORMAL || k == K_DIFF)
            check((k == K_DIFF) == req_mode,
                  $sformatf("%s: %s read for mode %0d", at, kind_name(k), req_mode));
        check(mode_q === req_mode, {at, ": MODE does not follow the request"});

        // (e)
        check((k == K_FLUSH) == req_flush,
              $sformatf("%s: %s read, flush %0sexpected (%0d frames since restart)",
                        at, kind_name(k), req_flush ? "" : "not ", frames_seen));

        if (k == K_FLUSH)
            scen_flushes++;
        if (m)
            scen_unmasked++;

        if (req_epoch != epoch) begin
            // (a) read began before a restart
            check(!m, {at, ": MOVED on a read cut by a restart"});
            return;
        end

        allowed = (k == K_DIFF) && row_flushed[r]
                  && row_prev[r] == f - 2 && row_last[r] == f - 1;

        // (b)
        if (row_reads[r] == 0)
            check(k == K_FLUSH, {at, ": first read after the restart is not a flush"});
        // (a)
        if (m) begin
            check(allowed, $sformatf("%s: MOVED on a %s read (flushed %0d, transfers in frames %0d, %0d)",
                                     at, kind_name(k), row_flushed[r], row_prev[r], row_last[r]));
            check(all_flushed(), {at, ": MOVED before every row was flushed"});
        end
        // (c)
        if (allowed)
            check(m, {at, ": difference read still masked"});

        // FD state after this read
        row_reads[r]++;
        if (k == K_FLUSH) begin
            row_flushed[r] = 1'b1;
            row_prev[r]    = -1;
            row_last[r]    = -1;
        end else if (k == K_NORMAL || k == K_DIFF) begin
            row_prev[r] = row_last[r];
            row_last[r] = f;
        end else begin
            row_flushed[r] = 1'b0;
        end
    endfunction

    always @(negedge clk) begin
        if (x_armed && ^outs === 1'bx)
            x_seen = 1'b1;
        if (rst_n === 1'b1) begin
            if (!in_read && pd === 1'b0) begin
                in_read = 1'b1;
                trace_clear();
            end
            if (in_read) begin
                if (pd === 1'b1) begin
                    in_read = 1'b0;
                    read_done();
                end else begin
                    trace_step();
                end
            end else if ({sel, rst_b, tx, s1, s2, az, amp, cmp, busy} !== 9'b0_1_0000000) begin
                idle_bad = 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------
    function automatic bit mode_of(input int pattern, input int row);
        case (pattern)
            P_NORMAL: return 1'b0;
            P_MIXED:  return (row % 4) != 3;
            default:  return 1'b1;
        endcase
    endfunction

    // One row slot; restart_at < 0 none, 0 with the start, 0 < k < FLAG_HOLD
    // k clocks later
    task automatic read_row(input int row, input bit m, input int restart_at);
        if (restart_at == 0) begin
            model_restart();
            restart = 1'b1;
        end
        if (row == 0) begin
            frame_no++;
            frames_seen++;
        end
        req_row   = row;
        req_frame = frame_no;
        req_epoch = epoch;
        req_mode  = m;
        req_flush = frames_seen < 2;
        req_flags = ~(16'h1 << (row % 16));
        start = 1'b1;
        mode  = m;
        frame = (row == 0);
        flag  = req_flags;
        @(negedge clk);
        start   = 1'b0;
        frame   = 1'b0;
        restart = 1'b0;
        if (restart_at > 0) begin
            repeat (restart_at - 1) @(negedge clk);
            model_restart();
            restart = 1'b1;
            @(negedge clk);
            restart = 1'b0;
            repeat (FLAG_HOLD - restart_at - 1) @(negedge clk);
        end else begin
            repeat (FLAG_HOLD - 1) @(negedge clk);
        end
        flag = '0;
        repeat (SLOT - FLAG_HOLD) @(negedge clk);
    endtask

    // Whole frames; one restart may come at restart_row
    task automatic run_frames(input int n, input int pattern,
                              input int restart_frame, input int restart_row,
                              input int restart_at);
        for (int i = 0; i < n; i++)
            for (int r = 0; r < ROWS; r++)
                read_row(r, mode_of(pattern, r),
                         (i == restart_frame && r == restart_row) ? restart_at : -1);
    endtask

    task automatic begin_scenario(input string name);
        scen          = name;
        scen_unmasked = 0;
        scen_flushes  = 0;
    endtask

    task automatic end_scenario(input int unmasked, input int flushes);
        check(scen_unmasked == unmasked,
              $sformatf("%0d unmasked reads, %0d expected", scen_unmasked, unmasked));
        check(scen_flushes == flushes,
              $sformatf("%0d flush reads, %0d expected", scen_flushes, flushes));
    endtask

    // Restart pulse between reads
    task automatic pulse_restart();
        model_restart();
        restart = 1'b1;
        @(negedge clk);
        restart = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Scenarios
    // -------------------------------------------------------------------------
    initial begin
        $timeformat(-6, 3, " us", 0);

        // Power-up: flush, two masked frames, then FLAG
        #1 rst_n = 1'b0;
        #1 x_armed = 1'b1;
        model_restart();
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        begin_scenario("power-up");
        run_frames(6, P_DIFF, -1, 0, -1);
        end_scenario(3 * ROWS, ROWS);

        // Restart with the start of row 64: rows 64-127 and the next frame flushed
        begin_scenario("restart at row 64");
        run_frames(1, P_DIFF, 0, 64, 0);
        run_frames(5, P_DIFF, -1, 0, -1);
        end_scenario(64 + 2 * ROWS, 64 + ROWS);

        // 10 ms hold with the clock running: no flush, no mask
        begin_scenario("10 ms gap, clock running");
        repeat (GAP_CLOCKS) @(negedge clk);
        run_frames(2, P_DIFF, -1, 0, -1);
        end_scenario(2 * ROWS, 0);

        // Clock parked 2 ms, restart held across the restart of the clock
        begin_scenario("clock stopped, restart");
        clk_run = 1'b0;
        #(STOP_NS + 3);
        model_restart();
        restart = 1'b1;
        clk_run = 1'b1;
        repeat (2) @(negedge clk);
        restart = 1'b0;
        repeat (3) @(negedge clk);
        run_frames(5, P_DIFF, -1, 0, -1);
        end_scenario(2 * ROWS, ROWS);

        // Normal reads mixed in; restart inside the read of row 30
        begin_scenario("normal reads mixed in");
        run_frames(1, P_MIXED, -1, 0, -1);          // 96 unmasked
        run_frames(1, P_NORMAL, -1, 0, -1);
        run_frames(1, P_DIFF, -1, 0, -1);           // 128 against normal reads
        run_frames(1, P_DIFF, 0, 30, 40);           // rows 0-29, then flush 31-127
        run_frames(3, P_MIXED, -1, 0, -1);          // flush, masked, masked
        run_frames(1, P_MIXED, -1, 0, -1);          // 96 unmasked
        end_scenario(96 + ROWS + 30 + 96, 97 + ROWS);

        // Restart with the start of a frame: that frame is the flush frame
        begin_scenario("restart at frame start");
        run_frames(1, P_DIFF, 0, 0, 0);
        run_frames(3, P_DIFF, -1, 0, -1);
        end_scenario(ROWS, ROWS);

        // Restart between reads, then a normal frame in the mask
        begin_scenario("restart between reads");
        pulse_restart();
        repeat (SLOT) @(negedge clk);
        run_frames(1, P_DIFF, -1, 0, -1);           // flush
        run_frames(1, P_NORMAL, -1, 0, -1);         // masked
        run_frames(2, P_DIFF, -1, 0, -1);           // masked, unmasked
        end_scenario(ROWS, ROWS);

        scen = "end";
        check(!x_seen, "output X or Z after the last read");
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    end

endmodule
