// =============================================================================
// seq_bench_tb.sv: sequencer against its row and frame model
// =============================================================================

`timescale 1ns / 1ps

module seq_bench_tb;

    // -------------------------------------------------------------------------
    // Clock, column and frame
    // -------------------------------------------------------------------------
    localparam real TICK_NS     = 20.0;     // 50 MHz
    localparam int  ROWS        = 128;
    localparam int  FRAME_TICKS = 50_000;   // 1 ms, slots of 390 and 391 ticks
    localparam int  PRINT_MAX   = 400;

    // FD is held from the end of TX to the end of S1 in the next frame's read
    // of the row, 18 ticks short of the frame. The tolerance of 20 ticks
    // (0.4 us) covers that offset and one tick of slot rounding, while a
    // 2 ms frame of 15.6 us slots misses by 50,000 ticks.
    localparam int  HOLD_TICKS     = 50_000;
    localparam int  HOLD_TOLERANCE = 20;

    function automatic int at_us(input real us);
        return $rtoi(us * 1000.0 / TICK_NS + 0.5);
    endfunction

    // -------------------------------------------------------------------------
    // Row timing from power-down release (on tick, off tick)
    // -------------------------------------------------------------------------
    localparam int RESET_ON        = at_us(0.34);
    localparam int RESET_OFF       = at_us(0.46);
    localparam int DIFF_RESET_ON   = at_us(0.88);
    localparam int DIFF_RESET_OFF  = at_us(0.98);
    localparam int S1_ON           = at_us(0.50);
    localparam int S1_OFF          = at_us(0.86);
    localparam int TX_ON           = at_us(1.10);
    localparam int TX_OFF          = at_us(1.26);
    localparam int S2_ON           = at_us(1.26);
    localparam int S2_OFF          = at_us(1.58);
    localparam int AZ_ON           = at_us(0.60);
    localparam int AZ_OFF          = at_us(1.58);
    localparam int AMP_ON          = at_us(1.60);
    localparam int AMP_OFF         = at_us(1.96);
    localparam int CMP_ON          = at_us(1.90);
    localparam int CMP_OFF         = at_us(1.98);
    localparam int READ_TICKS      = at_us(1.98);

    // Flush rows hold FD and the photodiode at reset across TX and release
    // the reset 80 ns after TX falls.
    localparam int FLUSH_RESET_OFF = at_us(1.34);

    // Frames begun since a restart before reads are used and sampled
    localparam int FIRST_READ_FRAME   = 2;
    localparam int FIRST_SAMPLE_FRAME = 4;

    // Read kinds
    localparam int FLUSH  = 0;
    localparam int NORMAL = 1;
    localparam int DIFF   = 2;

    // Mode patterns of a frame
    localparam int ALL_DIFF   = 0;
    localparam int ALL_NORMAL = 1;
    localparam int MIXED      = 2;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    logic        clk     = 1'b1;
    logic        clk_run = 1'b1;
    logic        rst_n;
    logic        start   = 1'b0;
    logic        mode    = 1'b0;
    logic [15:0] flag    = '0;
    logic        restart = 1'b0;
    logic        frame   = 1'b0;

    `include "seq_outputs.svh"

    logic pd, sel, rst_b, tx, s1, s2, az, amp, cmp, mode_q, wake, busy;
    logic [15:0]        moved;
    logic [OUTPUTS-1:0] outs;

    assign outs = {pd, sel, rst_b, tx, s1, s2, az, amp, cmp, mode_q, moved, wake, busy};

    seq dut (.*);

    // A stopped clock parks high, as the ngspice clock gate leaves it
    always begin
        #(TICK_NS / 2);
        clk = clk_run ? ~clk : 1'b1;
    end

    // -------------------------------------------------------------------------
    // Score
    // -------------------------------------------------------------------------
    int    failures = 0;
    int    checks   = 0;
    string scenario = "reset";

    function automatic string kind_name(input int kind);
        case (kind)
            FLUSH:   return "flush";
            NORMAL:  return "normal";
            default: return "difference";
        endcase
    endfunction

    function automatic void fail(input string what);
        failures++;
        if (failures <= PRINT_MAX)
            $display("FAIL %t [%s] %s", $realtime, scenario, what);
        else if (failures == PRINT_MAX + 1)
            $display("FAIL %t [%s] further failures are counted, not printed", $realtime, scenario);
    endfunction

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok)
            fail(what);
    endfunction

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------
    bit        m_busy    = 1'b0;
    int        m_tick    = 0;
    int        m_kind    = FLUSH;
    bit        m_mode    = 1'b0;
    bit        m_sampled = 1'b0;    // this read's FLAGs count
    bit        m_cut     = 1'b0;    // a restart came during this read
    bit [15:0] m_moved   = '0;
    int        m_frames  = 0;       // frame marks since the restart, unbounded
    int        m_row     = -1;
    bit [15:0] m_flag    = '0;      // FLAGs that the bench's comparators give this read
    int        m_end     = -10;     // clock count of the last read's end

    // Bench controller's request, taken with an accepted start
    int        request_row  = -1;
    bit [15:0] request_flag = '0;

    // Coverage
    int clocks           = 0;
    int sampled_flag     [16][2];   // sampled difference reads by column and FLAG
    int sampled_columns  [4];       // the same by FLAGs set: none, one, several, all
    int masked_diff_flag = 0;
    int flush_flag       = 0;
    int normal_flag      = 0;
    int cut_flag         = 0;
    int ignored_starts   = 0;
    int last_tick_starts = 0;
    int back_to_back     = 0;
    int reads            = 0;

    function automatic logic [8:0] controls(input int t, input int kind);
        bit reset_low, reads_fd;
        case (kind)
            FLUSH:   reset_low = (t >= RESET_ON) && (t < FLUSH_RESET_OFF);
            NORMAL:  reset_low = (t >= RESET_ON) && (t < RESET_OFF);
            default: reset_low = (t >= DIFF_RESET_ON) && (t < DIFF_RESET_OFF);
        endcase
        reads_fd = (kind != FLUSH);
        // {PD, SEL, RST_B, TX, S1, S2, AZ, AMP, CMP}
        return {1'b0, 1'b1, !reset_low,
                (t >= TX_ON) && (t < TX_OFF),
                reads_fd && (t >= S1_ON) && (t < S1_OFF),
                reads_fd && (t >= S2_ON) && (t < S2_OFF),
                reads_fd && (t >= AZ_ON) && (t < AZ_OFF),
                reads_fd && (t >= AMP_ON) && (t < AMP_OFF),
                (kind == DIFF) && (t >= CMP_ON) && (t < CMP_OFF)};
    endfunction

    function automatic logic [OUTPUTS-1:0] expected();
        logic [8:0] pins;
        pins = m_busy ? controls(m_tick, m_kind) : 9'b1_0_1_000000;
        return {pins, m_mode, m_moved, |m_moved, m_busy};
    endfunction

    function automatic void count_sampled();
        int set;
        set = $countones(flag);
        for (int column = 0; column < 16; column++)
            sampled_flag[column][flag[column]]++;
        sampled_columns[(set == 0) ? 0 : (set == 1) ? 1 : (set == 16) ? 3 : 2]++;
    endfunction

    function automatic void model_reset();
        m_busy   = 1'b0;
        m_tick   = 0;
        m_mode   = 1'b0;
        m_moved  = '0;
        m_frames = 0;
        m_row    = -1;
    endfunction

    // One rising edge, on the inputs just before it
    function automatic void model_clock();
        clocks++;

        // A restart starts the rule again and voids the read in progress
        if (restart) begin
            m_frames = 0;
            m_moved  = '0;
            if (m_busy)
                m_cut = 1'b1;
        end

        if (m_busy) begin
            if (start) begin
                ignored_starts++;
                if (m_tick == READ_TICKS - 1)
                    last_tick_starts++;
            end
            m_tick++;

            // Result taken as AMP opens
            if (m_tick == AMP_OFF) begin
                if (m_kind == DIFF && m_sampled && !m_cut)
                    count_sampled();
                if (|flag) begin
                    if (m_kind == FLUSH)
                        flush_flag++;
                    else if (m_kind == NORMAL && m_frames >= FIRST_SAMPLE_FRAME)
                        normal_flag++;
                    else if (m_kind == DIFF && m_cut && m_sampled)
                        cut_flag++;
                    else if (m_kind == DIFF && !m_sampled)
                        masked_diff_flag++;
                end
                if (!restart)
                    m_moved = (m_kind == DIFF && m_sampled && !m_cut) ? flag : '0;
            end

            if (m_tick == READ_TICKS) begin
                m_busy = 1'b0;
                m_end  = clocks;
            end
        end else if (start) begin
            if (frame)
                m_frames++;
            if (m_end == clocks - 1)
                back_to_back++;
            reads++;
            m_busy    = 1'b1;
            m_tick    = 0;
            m_mode    = mode;
            m_cut     = 1'b0;
            m_row     = request_row;
            m_flag    = request_flag;
            m_sampled = mode && (m_frames >= FIRST_SAMPLE_FRAME);
            if (m_frames < FIRST_READ_FRAME)
                m_kind = FLUSH;
            else
                m_kind = mode ? DIFF : NORMAL;
        end
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            model_reset();
        else
            model_clock();
    end

    // -------------------------------------------------------------------------
    // Output comparison
    // -------------------------------------------------------------------------
    function automatic void compare();
        logic [OUTPUTS-1:0] want;
        string              read;
        want   = expected();
        checks += OUTPUTS;
        if (outs === want)
            return;
        read = "idle";
        if (m_busy)
            read = $sformatf("%s read of row %0d, tick %0d", kind_name(m_kind), m_row, m_tick);
        for (int i = OUTPUTS - 1; i >= 0; i--)
            if (outs[i] !== want[i])
                fail($sformatf("%s is %b, model %b (%s)", output_name(i), outs[i], want[i], read));
    endfunction

    always @(negedge clk)
        compare();

    always @(negedge rst_n) begin
        #1;
        compare();
    end

    // -------------------------------------------------------------------------
    // Comparator FLAG
    // -------------------------------------------------------------------------
    // Each FLAG shows the opposite of this read's result until CMP has clocked
    // the window comparators, so a result taken before CMP is caught.
    always @(negedge clk) begin
        if (m_busy && m_tick == 0)
            flag = ~m_flag;
        if (m_busy && m_tick == CMP_ON)
            flag = m_flag;
    end

    // -------------------------------------------------------------------------
    // Hold of the old sample
    // -------------------------------------------------------------------------
    int       timed_frame = -1;     // frame of the 1 ms plan, -1 outside it
    realtime  tx_time     [ROWS];
    int       tx_frame    [ROWS];
    bit       tx_before   = 1'b0;
    bit       s1_before   = 1'b0;
    int       hold_checks = 0;
    int       hold_min    = 1 << 30;
    int       hold_max    = 0;
    int       awake_ticks = 0;
    int       timed_ticks = 0;

    function automatic void break_run();
        for (int r = 0; r < ROWS; r++)
            tx_frame[r] = -1;
        timed_frame = -1;
    endfunction

    always @(negedge clk) begin
        int hold;
        if (timed_frame >= 0) begin
            timed_ticks++;
            if (pd === 1'b0)
                awake_ticks++;
        end
        if (m_busy && m_row >= 0) begin
            // Transfer ends
            if (tx_before && tx === 1'b0) begin
                tx_time[m_row]  = $realtime;
                tx_frame[m_row] = (m_kind == FLUSH) ? -1 : timed_frame;
            end
            // Old sample taken
            if (s1_before && s1 === 1'b0 && m_kind == DIFF && timed_frame > 0
                && tx_frame[m_row] == timed_frame - 1) begin
                hold = $rtoi(($realtime - tx_time[m_row]) / TICK_NS + 0.5);
                hold_checks++;
                hold_min = (hold < hold_min) ? hold : hold_min;
                hold_max = (hold > hold_max) ? hold : hold_max;
                check(hold >= HOLD_TICKS - HOLD_TOLERANCE && hold <= HOLD_TICKS + HOLD_TOLERANCE,
                      $sformatf("row %0d holds FD %0d ticks, not 1.0 ms", m_row, hold));
            end
        end
        tx_before = (tx === 1'b1);
        s1_before = (s1 === 1'b1);
    end

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------
    int unsigned random_state = 32'h2545_f491;

    function automatic int unsigned next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    function automatic bit mode_of(input int pattern);
        case (pattern)
            ALL_NORMAL: return 1'b0;
            MIXED:      return (next_random() % 4) != 0;
            default:    return 1'b1;
        endcase
    endfunction

    // No column, one, a random set, all but one, or all
    function automatic logic [15:0] random_flags();
        case (next_random() % 5)
            0:       return '0;
            1:       return 16'h1 << (next_random() % 16);
            2:       return next_random() % (1 << 16);
            3:       return ~(16'h1 << (next_random() % 16));
            default: return '1;
        endcase
    endfunction

    function automatic int slot_ticks(input int row);
        return ((row + 1) * FRAME_TICKS) / ROWS - (row * FRAME_TICKS) / ROWS;
    endfunction

    // Options of the next slot only, given as the clock edge of the read
    // (0 is the edge that takes the start) that sees the event
    int option_restart    = -1;
    int option_busy_start = -1;
    int option_park       = -1;
    int option_park_ns    = 0;
    int option_reset      = -1;
    int option_flag       = -1;

    function automatic void clear_options();
        option_restart    = -1;
        option_busy_start = -1;
        option_park       = -1;
        option_park_ns    = 0;
        option_reset      = -1;
        option_flag       = -1;
    endfunction

    // Clock parked high between two falling edges, outputs checked meanwhile
    task automatic park_clock(input int ns, input bit restart_on_resume);
        clk_run = 1'b0;
        @(posedge clk);
        for (int waited = 0; waited < ns; waited += 10_000) begin
            #10_000;
            compare();
        end
        // A start and a frame mark with no clock edge must leave no trace
        start = 1'b1;
        frame = 1'b1;
        #100;
        start = 1'b0;
        frame = 1'b0;
        #100;
        restart = restart_on_resume;
        clk_run = 1'b1;
        @(negedge clk);
        if (restart_on_resume) begin
            repeat (2) @(negedge clk);
            restart = 1'b0;
        end
    endtask

    // One row slot, entered and left on a falling edge
    task automatic row_slot(input int row, input bit read_mode, input bit mark, input int ticks);
        request_row  = row;
        request_flag = (option_flag >= 0) ? {16{option_flag[0]}} : random_flags();
        start        = 1'b1;
        mode         = read_mode;
        frame        = mark;
        restart      = (option_restart == 0);
        if (option_busy_start < 0 && next_random() % 4 == 0)
            option_busy_start = 1 + next_random() % (READ_TICKS);
        @(negedge clk);

        for (int edge_index = 1; edge_index < ticks; edge_index++) begin
            // Inputs set here are seen by clock edge edge_index
            restart = (edge_index == option_restart);
            if (edge_index == option_busy_start) begin
                start = 1'b1;
                frame = 1'b1;
                mode  = next_random() % 2;
            end else begin
                start = 1'b0;
                frame = next_random() % 8 == 0;
                mode  = next_random() % 2;
            end
            if (edge_index == option_reset) begin
                #3 rst_n = 1'b0;
                @(negedge clk);
                @(negedge clk);
                rst_n = 1'b1;
            end
            if (edge_index == option_park)
                park_clock(option_park_ns, 1'b0);
            else
                @(negedge clk);
        end
        start   = 1'b0;
        frame   = 1'b0;
        restart = 1'b0;
        clear_options();
    endtask

    // Rows first to last of the 1 ms plan; row 0 opens a frame
    task automatic run_rows(input int first, input int last, input int pattern);
        for (int row = first; row <= last; row++) begin
            if (row == 0)
                timed_frame++;
            row_slot(row, mode_of(pattern), row == 0, slot_ticks(row));
        end
    endtask

    task automatic run_frames(input int count, input int pattern);
        repeat (count)
            run_rows(0, ROWS - 1, pattern);
    endtask

    // Start held high across several reads
    task automatic held_start(input int count);
        request_row = -1;
        start = 1'b1;
        repeat (count * (READ_TICKS + 1) - 1) begin
            mode = next_random() % 2;
            @(negedge clk);
        end
        start = 1'b0;
        repeat (READ_TICKS + 10) @(negedge clk);
    endtask

    // Start raised on the falling edge that follows busy's fall
    task automatic start_on_idle(input int count);
        int waited;
        request_row = -1;
        for (int i = 0; i < count; i++) begin
            mode  = next_random() % 2;
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            waited = 0;
            while (busy === 1'b1 && waited < 2 * READ_TICKS) begin
                // Start seen by the very edge that ends the read is ignored
                start = (waited == READ_TICKS - 1);
                @(negedge clk);
                waited++;
            end
            start = 1'b0;
            check(busy === 1'b0, "BUSY never fell");
        end
        repeat (READ_TICKS + 10) @(negedge clk);
    endtask

    // -------------------------------------------------------------------------
    // Scenarios
    // -------------------------------------------------------------------------
    initial begin
        $timeformat(-6, 3, " us", 12);
        break_run();
        clear_options();
        #1 rst_n = 1'b0;

        // Power-up: rows ahead of the first frame mark are flushed too
        scenario = "power-up";
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        run_rows(120, ROWS - 1, ALL_DIFF);
        break_run();
        run_frames(6, MIXED);

        // Restart with the start of row 64 of a sampled frame
        scenario = "restart with a start";
        run_rows(0, 63, ALL_DIFF);
        option_restart = 0;
        run_rows(64, ROWS - 1, ALL_DIFF);
        run_frames(4, ALL_DIFF);

        // Restart seen by the edge that takes the result, then at a frame start
        scenario = "restart at the result";
        run_rows(0, 9, ALL_DIFF);
        option_restart = AMP_OFF;
        option_flag    = 1;
        run_rows(10, ROWS - 1, ALL_DIFF);
        option_restart = 0;
        run_frames(4, MIXED);

        // Restart in the middle of a read, then between two reads
        scenario = "restart inside a read";
        run_rows(0, 99, ALL_DIFF);
        option_restart = TX_ON;
        option_flag    = 1;
        run_rows(100, ROWS - 1, ALL_DIFF);
        run_frames(1, ALL_DIFF);
        run_rows(0, 49, ALL_DIFF);
        option_restart = READ_TICKS + 20;
        run_rows(50, ROWS - 1, ALL_DIFF);
        run_frames(4, ALL_NORMAL);
        run_frames(1, ALL_DIFF);

        // Clock parked between reads with no restart: the rule carries on
        scenario = "clock parked";
        run_rows(0, 63, ALL_DIFF);
        park_clock(2_000_000, 1'b0);
        break_run();
        run_rows(64, ROWS - 1, ALL_DIFF);
        run_frames(1, ALL_DIFF);

        // Clock parked inside a read, outputs frozen
        scenario = "clock parked in a read";
        run_rows(0, 79, ALL_DIFF);
        option_park    = S2_ON;
        option_park_ns = 500_000;
        run_rows(80, 80, ALL_DIFF);
        break_run();
        run_rows(81, ROWS - 1, ALL_DIFF);
        run_frames(1, MIXED);

        // Clock parked 2 ms, restart held across its restart
        scenario = "clock parked, restart";
        park_clock(2_000_000, 1'b1);
        break_run();
        run_frames(5, ALL_DIFF);

        // Back-to-back reads and starts while busy
        scenario = "back-to-back";
        break_run();
        held_start(6);
        start_on_idle(4);
        break_run();
        run_frames(2, MIXED);

        // Reset in the middle of a read
        scenario = "reset in a read";
        run_rows(0, 29, ALL_DIFF);
        option_reset      = S1_ON + 3;
        option_busy_start = 2 * READ_TICKS;
        run_rows(30, 30, ALL_DIFF);
        break_run();
        run_rows(31, ROWS - 1, ALL_DIFF);
        run_frames(1, ALL_DIFF);

        // Coverage
        scenario = "coverage";
        for (int column = 0; column < 16; column++) begin
            check(sampled_flag[column][1] > 0,
                  $sformatf("no sampled difference read with FLAG %0d at 1", column));
            check(sampled_flag[column][0] > 0,
                  $sformatf("no sampled difference read with FLAG %0d at 0", column));
        end
        check(sampled_columns[0] > 0, "no sampled difference read with every FLAG at 0");
        check(sampled_columns[1] > 0, "no sampled difference read with one FLAG at 1");
        check(sampled_columns[2] > 0, "no sampled difference read with several FLAGs at 1");
        check(sampled_columns[3] > 0, "no sampled difference read with every FLAG at 1");
        check(masked_diff_flag > 0, "no masked difference read with a FLAG at 1");
        check(flush_flag > 0, "no flush read with a FLAG at 1");
        check(normal_flag > 0, "no normal read with a FLAG at 1 among sampled frames");
        check(cut_flag > 0, "no sampled read with a FLAG at 1 cut by a restart");
        check(ignored_starts > 0, "no start while busy");
        check(last_tick_starts > 0, "no start on the last busy tick");
        check(back_to_back > 0, "no back-to-back read");
        check(hold_checks >= 10 * ROWS, "too few reads with a timed hold");

        $display("reads %0d, clock edges %0d, output checks and others %0d", reads, clocks, checks);
        $display("sampled difference reads: %0d with no FLAG, %0d with one, %0d with several, %0d with all",
                 sampled_columns[0], sampled_columns[1], sampled_columns[2], sampled_columns[3]);
        for (int column = 0; column < 16; column++)
            $display("  column %2d: %0d with FLAG 1, %0d with FLAG 0",
                     column, sampled_flag[column][1], sampled_flag[column][0]);
        $display("a FLAG at 1 ignored: %0d masked difference, %0d flush, %0d normal, %0d cut by a restart",
                 masked_diff_flag, flush_flag, normal_flag, cut_flag);
        $display("starts while busy: %0d, %0d of them on the last busy tick; back-to-back reads: %0d",
                 ignored_starts, last_tick_starts, back_to_back);
        $display("hold of the old sample: %0d to %0d ticks over %0d reads (1.0 ms is %0d, tolerance %0d)",
                 hold_min, hold_max, hold_checks, HOLD_TICKS, HOLD_TOLERANCE);
        $display("column awake %.1f %% of the timed frames", 100.0 * awake_ticks / timed_ticks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
