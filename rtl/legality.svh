// First table, written by hand from the sign-off run's ring frequencies and gap figures, until the model's generator writes it.
// Smallest legal ring code for each divide ratio and gap code (64 is never legal).

function automatic logic [6:0] smallest_legal_code(input logic [1:0] divide, input logic [2:0] gap_code);
    case ({divide, gap_code})
        // /2
        5'b00_000: smallest_legal_code = 7'd0;
        5'b00_001: smallest_legal_code = 7'd0;
        5'b00_010: smallest_legal_code = 7'd2;
        5'b00_011: smallest_legal_code = 7'd9;
        5'b00_100: smallest_legal_code = 7'd20;
        5'b00_101: smallest_legal_code = 7'd33;
        5'b00_110: smallest_legal_code = 7'd64;
        5'b00_111: smallest_legal_code = 7'd64;

        // /4
        5'b01_000: smallest_legal_code = 7'd0;
        5'b01_001: smallest_legal_code = 7'd0;
        5'b01_010: smallest_legal_code = 7'd0;
        5'b01_011: smallest_legal_code = 7'd0;
        5'b01_100: smallest_legal_code = 7'd4;
        5'b01_101: smallest_legal_code = 7'd11;
        5'b01_110: smallest_legal_code = 7'd64;
        5'b01_111: smallest_legal_code = 7'd64;

        // /8
        5'b10_000: smallest_legal_code = 7'd0;
        5'b10_001: smallest_legal_code = 7'd0;
        5'b10_010: smallest_legal_code = 7'd0;
        5'b10_011: smallest_legal_code = 7'd0;
        5'b10_100: smallest_legal_code = 7'd0;
        5'b10_101: smallest_legal_code = 7'd0;
        5'b10_110: smallest_legal_code = 7'd0;
        5'b10_111: smallest_legal_code = 7'd64;

        // /16
        default: smallest_legal_code = 7'd0;
    endcase
endfunction
