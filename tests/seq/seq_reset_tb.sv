// =============================================================================
// seq_reset_tb.sv: every sequencer output known from reset on
// =============================================================================

`timescale 1ns / 1ps

module seq_reset_tb;

    localparam int READ_TICKS = 99;

    // Every input starts unknown, as at power-up
    logic        clk, rst_n, start, mode, restart, frame;
    logic [15:0] flag;
    logic        clk_run = 1'b0;

    `include "seq_outputs.svh"

    logic pd, sel, rst_b, tx, s1, s2, az, amp, cmp, mode_q, wake, busy;
    logic [15:0]        moved;
    logic [OUTPUTS-1:0] outs;

    assign outs = {pd, sel, rst_b, tx, s1, s2, az, amp, cmp, mode_q, moved, wake, busy};

    seq dut (.*);

    // The clock stays unknown until it is started
    always begin
        #10;
        if (clk_run)
            clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // -------------------------------------------------------------------------
    // Unknown output bits
    // -------------------------------------------------------------------------
    bit    armed   = 1'b0;
    bit    unknown [OUTPUTS];
    int    samples = 0;
    string phase   = "power-up";

    function automatic void sample_outputs();
        samples++;
        for (int i = OUTPUTS - 1; i >= 0; i--) begin
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1 && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("UNKNOWN %t [%s] %s is %b", $realtime, phase, output_name(i), outs[i]);
            end
        end
    endfunction

    // Every output change, and every 5 ns besides
    always @(outs)
        if (armed)
            #0 sample_outputs();

    always begin
        #5;
        if (armed)
            sample_outputs();
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    initial begin
        int count;
        $timeformat(-9, 1, " ns", 10);

        // Reset asserted with every other input and the clock unknown
        #2 rst_n = 1'b0;
        #1 armed = 1'b1;
        #200;

        // Clock starting in reset, inputs still unknown
        phase   = "reset, clock running";
        clk_run = 1'b1;
        #400;

        // Release: start and restart are defined from here on, while mode,
        // frame and flag are read only with an accepted start or in a read
        phase   = "release";
        @(negedge clk);
        start   = 1'b0;
        restart = 1'b0;
        clocks(2);
        #3 rst_n = 1'b1;
        clocks(20);

        // Flush read after reset, FLAG unknown throughout
        phase = "first read";
        start = 1'b1;
        mode  = 1'b1;
        frame = 1'b1;
        clocks(1);
        start = 1'b0;
        mode  = 1'bx;
        frame = 1'bx;
        clocks(READ_TICKS + 20);

        // Reset in the middle of a read, inputs unknown again
        phase = "reset in a read";
        start = 1'b1;
        mode  = 1'b0;
        frame = 1'b0;
        clocks(1);
        start = 1'b0;
        mode  = 1'bx;
        frame = 1'bx;
        clocks(40);
        #7 rst_n = 1'b0;
        start   = 1'bx;
        restart = 1'bx;
        clocks(10);

        // Second release into a parked clock
        phase   = "release, clock parked";
        start   = 1'b0;
        restart = 1'b0;
        clk_run = 1'b0;
        #100 rst_n = 1'b1;
        #200 clk_run = 1'b1;
        clocks(20);

        count = 0;
        foreach (unknown[i])
            count += unknown[i];
        $display("output samples: %0d, clock parked and running, in and after reset", samples);
        $display("unknown_outputs = %0d", count);
        $finish(0);
    end

endmodule
