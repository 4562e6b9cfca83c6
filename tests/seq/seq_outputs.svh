// =============================================================================
// seq_outputs.svh: names of the sequencer's output bits
// =============================================================================

// Bit order of {pd, sel, rst_b, tx, s1, s2, az, amp, cmp, mode_q, moved, wake, busy}
    localparam int OUTPUTS = 28;

    function automatic string output_name(input int bit_index);
        case (bit_index)
            27:      return "PD";
            26:      return "SEL";
            25:      return "RST_B";
            24:      return "TX";
            23:      return "S1";
            22:      return "S2";
            21:      return "AZ";
            20:      return "AMP";
            19:      return "CMP";
            18:      return "MODE";
            1:       return "WAKE";
            0:       return "BUSY";
            default: return $sformatf("MOVED%0d", bit_index - 2);
        endcase
    endfunction
