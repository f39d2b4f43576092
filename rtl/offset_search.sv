// Comparator offset search

module offset_search (
    input  logic       pd,
    input  logic       strobe,
    input  logic       decision,
    output logic [5:0] trim,
    output logic       cal_short,
    output logic       cal_done
);

    localparam int VOTES = 7;

    logic       armed;
    logic [2:0] bit_index;
    logic [2:0] vote_count;
    logic [2:0] ones;

    // Count this vote in with the ones already taken
    logic [2:0] ones_next;
    assign ones_next = ones + {2'b00, decision};

    always_ff @(posedge strobe or posedge pd) begin
        if (pd) begin
            armed      <= 1'b0;
            bit_index  <= 3'd5;
            vote_count <= 3'd0;
            ones       <= 3'd0;
            trim       <= 6'd32;
            cal_short  <= 1'b1;
            cal_done   <= 1'b0;
        end else if (!armed) begin
            // Skip the first strobe after reset, whose conversion began before the trim code was applied
            armed <= 1'b1;
        end else if (!cal_done) begin
            if (vote_count == 3'(VOTES - 1)) begin
                // Keep the trial bit where most votes say the trip point is still below zero
                trim[bit_index] <= (ones_next > 3'd3);
                vote_count      <= 3'd0;
                ones            <= 3'd0;
                if (bit_index == 3'd0) begin
                    cal_short <= 1'b0;
                    cal_done  <= 1'b1;
                end else begin
                    bit_index           <= bit_index - 3'd1;
                    trim[bit_index - 1] <= 1'b1;
                end
            end else begin
                vote_count <= vote_count + 3'd1;
                ones       <= ones_next;
            end
        end
    end

endmodule
