`timescale 1ns / 1ps

module trim_pair_reset_tb;

    localparam realtime PERIOD = 1000ns;
    localparam int OUTPUTS = 21;
    localparam int COPIES = 3;

    // copies with test_en low, test_en high and every input unknown
    logic       clk;
    logic       rst_n;
    logic       test_en [COPIES];
    logic       cmp [COPIES];
    logic       load [COPIES];
    logic [4:0] code_in_a [COPIES];
    logic [4:0] code_in_b [COPIES];
    logic       pd_a [COPIES];
    logic       pd_b [COPIES];
    logic [4:0] code_a [COPIES];
    logic [4:0] code_b [COPIES];
    logic       done [COPIES];
    logic       out_of_range_a [COPIES];
    logic       out_of_range_b [COPIES];
    logic       iref_side_a [COPIES];
    logic       iref_side_b [COPIES];
    logic       sel_b [COPIES];
    logic       en_a [COPIES];
    logic       en_b [COPIES];
    logic       sleep_a [COPIES];
    logic       sleep_b [COPIES];
    logic       sleep_ref [COPIES];

    int unknown;

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
        trim_pair dut (
            .clk(clk),
            .rst_n(rst_n),
            .test_en(test_en[copy]),
            .cmp(cmp[copy]),
            .load(load[copy]),
            .code_in_a(code_in_a[copy]),
            .code_in_b(code_in_b[copy]),
            .pd_a(pd_a[copy]),
            .pd_b(pd_b[copy]),
            .code_a(code_a[copy]),
            .code_b(code_b[copy]),
            .done(done[copy]),
            .out_of_range_a(out_of_range_a[copy]),
            .out_of_range_b(out_of_range_b[copy]),
            .iref_side_a(iref_side_a[copy]),
            .iref_side_b(iref_side_b[copy]),
            .sel_b(sel_b[copy]),
            .en_a(en_a[copy]),
            .en_b(en_b[copy]),
            .sleep_a(sleep_a[copy]),
            .sleep_b(sleep_b[copy]),
            .sleep_ref(sleep_ref[copy])
        );
    end

    function automatic logic [OUTPUTS - 1:0] outputs(input int copy);
        return {code_a[copy], code_b[copy], done[copy], out_of_range_a[copy], out_of_range_b[copy],
                iref_side_a[copy], iref_side_b[copy], sel_b[copy], en_a[copy], en_b[copy],
                sleep_a[copy], sleep_b[copy], sleep_ref[copy]};
    endfunction

    function automatic int count_unknown(input int copy);
        logic [OUTPUTS - 1:0] value;
        int                   count;

        value = outputs(copy);
        count = 0;
        for (int index = 0; index < OUTPUTS; index++)
            if (value[index] === 1'bx || value[index] === 1'bz)
                count++;
        return count;
    endfunction

    function automatic string describe(input int copy);
        return $sformatf({"code_a %b code_b %b done %b out_of_range_a %b out_of_range_b %b iref_side_a %b iref_side_b %b ",
                          "sel_b %b en_a %b en_b %b sleep_a %b sleep_b %b sleep_ref %b"},
                         code_a[copy], code_b[copy], done[copy], out_of_range_a[copy], out_of_range_b[copy],
                         iref_side_a[copy], iref_side_b[copy], sel_b[copy], en_a[copy], en_b[copy],
                         sleep_a[copy], sleep_b[copy], sleep_ref[copy]);
    endfunction

    function automatic string inputs(input int copy);
        return copy == 0 ? "test_en low" : copy == 1 ? "test_en high" : "unknown";
    endfunction

    task automatic sample(input string name);
        for (int copy = 0; copy < COPIES; copy++) begin
            int count;
            count = count_unknown(copy);
            unknown += count;
            if (count > 0)
                $display("unknown after reset: %s, %s inputs, %0d outputs (%s)",
                         name, inputs(copy), count, describe(copy));
        end
    endtask

    initial begin
        unknown = 0;
        clk = 1'b0;
        rst_n = 1'b1;

        // load stays defined in the unknown copy because code_in_a and code_in_b
        // pass straight to the codes while load is high, which no reset can or
        // should mask. pd_a and pd_b stay defined for the same reason, and low,
        // since the sleep outputs then ignore test_en.
        for (int copy = 0; copy < 2; copy++) begin
            test_en[copy] = copy == 1;
            cmp[copy] = 1'b0;
            load[copy] = 1'b0;
            code_in_a[copy] = 5'd0;
            code_in_b[copy] = 5'd0;
            pd_a[copy] = 1'b1;
            pd_b[copy] = 1'b1;
        end
        test_en[2] = 1'bx;
        cmp[2] = 1'bx;
        load[2] = 1'b0;
        code_in_a[2] = 5'bx;
        code_in_b[2] = 5'bx;
        pd_a[2] = 1'b0;
        pd_b[2] = 1'b0;

        // the count must see the unreset power-up state, else it proves nothing.
        // With test_en low, en_a and en_b are already low before any reset, and
        // the three sleep outputs are known in every copy, as they are made from
        // inputs only.
        #(PERIOD / 10);
        if (count_unknown(0) != OUTPUTS - 5 || count_unknown(1) != OUTPUTS - 3 || count_unknown(2) != OUTPUTS - 3)
            $fatal(1, "reset test: power-up outputs read as known (%0d, %0d and %0d of %0d unknown)",
                   count_unknown(0), count_unknown(1), count_unknown(2), OUTPUTS);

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
