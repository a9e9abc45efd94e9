`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam realtime PERIOD = 1000ns;
    localparam int OUTPUTS = 9;

    // one copy with its inputs at defined levels, one with them unknown
    logic       clk;
    logic       rst_n;
    logic       test_en [2];
    logic       cmp [2];
    logic       load [2];
    logic [4:0] code_in [2];
    logic       pd [2];
    logic [4:0] code [2];
    logic       done [2];
    logic       out_of_range [2];
    logic       iref_side [2];
    logic       sleep [2];

    int unknown;

    for (genvar copy = 0; copy < 2; copy++) begin : copies
        trim_sar dut (
            .clk(clk),
            .rst_n(rst_n),
            .test_en(test_en[copy]),
            .cmp(cmp[copy]),
            .load(load[copy]),
            .code_in(code_in[copy]),
            .pd(pd[copy]),
            .code(code[copy]),
            .done(done[copy]),
            .out_of_range(out_of_range[copy]),
            .iref_side(iref_side[copy]),
            .sleep(sleep[copy])
        );
    end

    function automatic int count_unknown(input int copy);
        logic [OUTPUTS - 1:0] outputs;
        int                   count;

        outputs = {code[copy], done[copy], out_of_range[copy], iref_side[copy], sleep[copy]};
        count = 0;
        for (int index = 0; index < OUTPUTS; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                count++;
        return count;
    endfunction

    task automatic sample(input string name);
        for (int copy = 0; copy < 2; copy++) begin
            int count;
            count = count_unknown(copy);
            unknown += count;
            if (count > 0)
                $display("unknown after reset: %s, %s inputs, %0d outputs (code %b done %b out_of_range %b iref_side %b sleep %b)",
                         name, copy == 0 ? "defined" : "unknown", count,
                         code[copy], done[copy], out_of_range[copy], iref_side[copy], sleep[copy]);
        end
    endtask

    initial begin
        unknown = 0;
        clk = 1'b0;
        rst_n = 1'b1;

        // load stays defined in the unknown copy because code_in passes straight
        // to code while load is high, which no reset can or should mask. pd stays
        // defined for the same reason, and low, since sleep then ignores test_en.
        test_en[0] = 1'b0;
        cmp[0] = 1'b0;
        load[0] = 1'b0;
        code_in[0] = 5'd0;
        pd[0] = 1'b1;
        test_en[1] = 1'bx;
        cmp[1] = 1'bx;
        load[1] = 1'b0;
        code_in[1] = 5'bx;
        pd[1] = 1'b0;

        // the count must see the unreset power-up state, else it proves nothing.
        // sleep is known before any reset, as it is made from inputs only.
        #(PERIOD / 10);
        if (count_unknown(0) != OUTPUTS - 1 || count_unknown(1) != OUTPUTS - 1)
            $fatal(1, "reset test: power-up outputs read as known (%0d and %0d of %0d unknown)",
                   count_unknown(0), count_unknown(1), OUTPUTS);

        // asynchronous reset without a clock edge
        rst_n = 1'b0;
        #(PERIOD / 10);
        sample("reset, no clock");

        // clock edges with reset held
        repeat (3) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        sample("reset held over three clk edges");

        // unknown clock with reset held
        #(PERIOD / 2) clk = 1'bx;
        #(PERIOD / 2) clk = 1'b0;
        sample("reset held, clk unknown");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
