// =============================================================================
// seq_cosim.v: d_cosim top of the sequencer
// =============================================================================
//
// vlnggen reorders separate ports, so the top has one input and one output
// vector. d_cosim connects the first node of each bracket list to the most
// significant bit (bit 21 of inputs, bit 27 of outputs), so the deck lists
// flag15 ahead of flag0 and moved15 ahead of moved0.
//
// The shim reads each vector bit through an int shift, so neither vector may
// grow past 31 bits.

module seq_cosim (
    input  wire [21:0] inputs,
    output wire [27:0] outputs
);

    seq sequencer (
        .clk     (inputs[21]),
        .rst_n   (inputs[20]),
        .start   (inputs[19]),
        .mode    (inputs[18]),
        .flag    (inputs[17:2]),
        .restart (inputs[1]),
        .frame   (inputs[0]),
        .pd      (outputs[27]),
        .sel     (outputs[26]),
        .rst_b   (outputs[25]),
        .tx      (outputs[24]),
        .s1      (outputs[23]),
        .s2      (outputs[22]),
        .az      (outputs[21]),
        .amp     (outputs[20]),
        .cmp     (outputs[19]),
        .mode_q  (outputs[18]),
        .moved   (outputs[17:2]),
        .wake    (outputs[1]),
        .busy    (outputs[0])
    );

endmodule
