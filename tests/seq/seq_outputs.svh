// =============================================================================
// seq_outputs.svh: names of the sequencer's output bits
// =============================================================================

// Bit order of {pd, sel, rst_b, tx, s1, s2, az, amp, cmp, mode_q, motion, busy}
    function automatic string output_name(input int bit_index);
        case (bit_index)
            11:      return "PD";
            10:      return "SEL";
            9:       return "RST_B";
            8:       return "TX";
            7:       return "S1";
            6:       return "S2";
            5:       return "AZ";
            4:       return "AMP";
            3:       return "CMP";
            2:       return "MODE";
            1:       return "MOTION";
            default: return "BUSY";
        endcase
    endfunction
