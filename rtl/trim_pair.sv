`timescale 1ns / 1ps

module trim_pair (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       cmp,
    input  logic       load,
    input  logic [4:0] code_in_a,
    input  logic [4:0] code_in_b,
    input  logic       pd_a,
    input  logic       pd_b,
    output logic [4:0] code_a,
    output logic [4:0] code_b,
    output logic       done,
    output logic       out_of_range_a,
    output logic       out_of_range_b,
    output logic       iref_side_a,
    output logic       iref_side_b,
    output logic       sel_b,
    output logic       en_a,
    output logic       en_b,
    output logic       sleep_a,
    output logic       sleep_b,
    output logic       sleep_ref
);

    typedef enum logic [1:0] {
        IDLE,
        SEARCH_A,
        START_B,
        SEARCH_B
    } phase_t;

    phase_t phase;
    logic   test_en_q;
    logic   select_a;
    logic   run_b;
    logic   done_a;
    logic   done_b;

    wire start = test_en && !test_en_q;

    // test_en reaches B directly, so a fall aborts B at the next edge as it does A
    wire test_en_b = test_en && run_b;

    // B counts as out of test mode until its own search starts, so load must
    // be masked for it while A is searched
    wire load_b = load && !test_en;

    trim_sar channel_a (
        .clk(clk),
        .rst_n(rst_n),
        .test_en(test_en),
        .cmp(cmp),
        .load(load),
        .code_in(code_in_a),
        .pd(pd_a),
        .code(code_a),
        .done(done_a),
        .out_of_range(out_of_range_a),
        .iref_side(iref_side_a),
        .sleep(sleep_a)
    );

    trim_sar channel_b (
        .clk(clk),
        .rst_n(rst_n),
        .test_en(test_en_b),
        .cmp(cmp),
        .load(load_b),
        .code_in(code_in_b),
        .pd(1'b0),
        .code(code_b),
        .done(done_b),
        .out_of_range(out_of_range_b),
        .iref_side(iref_side_b),
        .sleep()
    );

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            test_en_q <= 1'b0;
            select_a  <= 1'b0;
            sel_b     <= 1'b0;
            run_b     <= 1'b0;
            done      <= 1'b0;
        end else begin
            test_en_q <= test_en;

            if (start) begin
                phase    <= SEARCH_A;
                select_a <= 1'b1;
                sel_b    <= 1'b0;
                run_b    <= 1'b0;
                done     <= 1'b0;
            end else begin
                // done_a and done_b keep the last session's value until their
                // own start edge, so each is read only in the phase after it
                if (!test_en) begin
                    phase    <= IDLE;
                    select_a <= 1'b0;
                    sel_b    <= 1'b0;
                    run_b    <= 1'b0;
                end else begin
                    case (phase)
                        SEARCH_A:
                            if (done_a) begin
                                phase    <= START_B;
                                select_a <= 1'b0;
                                sel_b    <= 1'b1;
                                run_b    <= 1'b1;
                            end
                        START_B:
                            phase <= SEARCH_B;
                        SEARCH_B:
                            if (done_b)
                                phase <= IDLE;
                        default:
                            ;
                    endcase
                end

                // B can finish at the edge just before test_en falls
                if (phase == SEARCH_B && done_b)
                    done <= 1'b1;
            end
        end
    end

    // half-LSB cells, both off in reset and in mission mode
    assign en_a = test_en && select_a;
    assign en_b = test_en && sel_b;

    // B's instance sees test_en only during its own search, so its sleep would
    // rise while A is searched. sleep_b is made from the pair's test_en instead.
    assign sleep_b = pd_b && !test_en;

    // the reference is shared, so it may sleep only when both channels do
    assign sleep_ref = sleep_a && sleep_b;

endmodule
