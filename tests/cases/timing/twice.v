// A ROM with entry 3 given twice and entry 4 missing, for tests/timing.test
module rom;
    always @* begin
        case (next_index)
            4'd0:    next_challenge = 8'ha7;
            4'd1:    next_challenge = 8'h47;
            4'd2:    next_challenge = 8'hcd;
            4'd3:    next_challenge = 8'hed;
            4'd3:    next_challenge = 8'h8b;
        endcase
    end
endmodule
