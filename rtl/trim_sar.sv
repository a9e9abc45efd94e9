`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       cmp,
    input  logic       load,
    input  logic [4:0] code_in,
    input  logic       pd,
    output logic [4:0] code,
    output logic       done,
    output logic       out_of_range,
    output logic       iref_side,
    output logic       sleep
);

    localparam logic [4:0] RESET_CODE = 5'd14;

    logic [4:0] code_q;
    logic [4:0] trial_bit;
    logic       test_en_q;
    logic       searching;
    logic       edge_check;
    logic       any_set;
    logic       any_cleared;

    wire start = test_en && !test_en_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q       <= RESET_CODE;
            trial_bit    <= 5'b0;
            test_en_q    <= 1'b0;
            searching    <= 1'b0;
            edge_check   <= 1'b0;
            any_set      <= 1'b0;
            any_cleared  <= 1'b0;
            done         <= 1'b0;
            out_of_range <= 1'b0;
            iref_side    <= 1'b0;
        end else begin
            test_en_q <= test_en;

            if (start) begin
                code_q       <= 5'b10000;
                trial_bit    <= 5'b10000;
                searching    <= 1'b1;
                edge_check   <= 1'b0;
                any_set      <= 1'b0;
                any_cleared  <= 1'b0;
                done         <= 1'b0;
                out_of_range <= 1'b0;
                iref_side    <= 1'b0;
            end else if (searching && !test_en) begin
                searching  <= 1'b0;
                edge_check <= 1'b0;
                iref_side  <= 1'b0;
            end else if (edge_check) begin
                // at code 0 the half LSB is still taken from the sense copy, so
                // a high cmp means the range is short. At code 31 it is taken
                // from iref, so a low cmp means the sense copy plus half an LSB
                // does not reach iref.
                edge_check   <= 1'b0;
                searching    <= 1'b0;
                done         <= 1'b1;
                out_of_range <= iref_side ? !cmp : cmp;
                iref_side    <= 1'b0;
            end else if (searching) begin
                if (cmp) begin
                    code_q      <= (code_q & ~trial_bit) | (trial_bit >> 1);
                    any_cleared <= 1'b1;
                end else begin
                    code_q  <= code_q | (trial_bit >> 1);
                    any_set <= 1'b1;
                end
                trial_bit <= trial_bit >> 1;

                // a search that went one way every time gets one more
                // comparison at the code where it ended
                if (trial_bit[0]) begin
                    if (cmp && !any_set) begin
                        edge_check <= 1'b1;
                    end else if (!cmp && !any_cleared) begin
                        edge_check <= 1'b1;
                        iref_side  <= 1'b1;
                    end else begin
                        searching <= 1'b0;
                        done      <= 1'b1;
                    end
                end
            end else if (!test_en && load) begin
                code_q <= code_in;
            end
        end
    end

    // load passes code_in straight through, so the DAC sees the stored code
    // before the edge that stores it
    assign code = (!test_en && load) ? code_in : code_q;

    // pd is ignored in test mode, because a search started on a bias that is
    // still settling from power-down lands a code off
    assign sleep = pd && !test_en;

endmodule
