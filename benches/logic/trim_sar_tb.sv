`timescale 1ns / 1ps

module trim_sar_tb;

    localparam realtime PERIOD = 1000ns;
    localparam real BASE = 0.80;
    localparam real LSB = 0.0145;
    localparam real GOOD_IREF = 1.0;
    localparam real MISSING_IREF = 0.0;
    localparam real HIGH_IREF = 1.3;

    // distance in LSB from a rounding boundary inside which either side passes
    localparam real TIE = 0.01;

    logic       clk_run;
    logic       clk_free;
    logic       clk_pulse;
    logic       rst_n;
    logic       test_en;
    logic       load;
    logic [4:0] code_in;
    real        scale;
    real        iref;

    logic       cmp;
    logic [4:0] code;
    logic       done;
    logic       out_of_range;
    logic       iref_side;

    wire clk = clk_free | clk_pulse;

    int    checks;
    int    failures;
    int    done_rises;
    string misses[$];

    trim_sar dut (
        .clk(clk),
        .rst_n(rst_n),
        .test_en(test_en),
        .cmp(cmp),
        .load(load),
        .code_in(code_in),
        .code(code),
        .done(done),
        .out_of_range(out_of_range),
        .iref_side(iref_side)
    );

    trim_analog analog (
        .scale(scale),
        .iref(iref),
        .test_en(test_en),
        .code(code),
        .iref_side(iref_side),
        .cmp(cmp)
    );

    // 1 MHz test clock, held low while clk_run is low
    always #(PERIOD / 2) clk_free = clk_run && !clk_free;

    always @(posedge done) done_rises++;

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) begin
            failures++;
            misses.push_back({"miss: ", name, ": ", detail});
        end
    endtask

    function automatic int clamp_code(input int value);
        return value < 0 ? 0 : value > 31 ? 31 : value;
    endfunction

    // code position, in LSB, at which the core current equals iref
    function automatic real position(input real scale_value, input real iref_value);
        return (iref_value / scale_value - BASE) / LSB;
    endfunction

    function automatic bit near(input real value, input real boundary);
        return value > boundary - TIE && value < boundary + TIE;
    endfunction

    function automatic bit is_bit(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // one search from a rising test_en, with the checks at fixed clock edges
    // test_en low for two clock periods, then a rising edge for the next search
    task automatic start(input real scale_value, input real iref_value);
        @(negedge clk);
        test_en = 1'b0;
        scale = scale_value;
        iref = iref_value;
        repeat (2) @(negedge clk);
        test_en = 1'b1;
    endtask

    task automatic search(input string name, input real scale_value, input real iref_value,
                          input logic load_level = 1'b0);
        real  target;
        int   nearest;
        int   neighbour;
        bit   low_edge;
        bit   high_edge;
        bit   edge_either;
        logic range_expected;
        bit   range_either;
        logic side_expected;
        bit   ok;

        target = position(scale_value, iref_value);
        nearest = $rtoi($floor(target + 0.5));
        neighbour = nearest;
        if (near(target + 0.5, $floor(target + 0.5)))
            neighbour = nearest - 1;
        else if (near(target + 0.5, $floor(target + 0.5) + 1.0))
            neighbour = nearest + 1;
        nearest = clamp_code(nearest);
        neighbour = clamp_code(neighbour);

        // a search that ends at 0 or 31 makes one more comparison there
        low_edge = nearest == 0;
        high_edge = nearest == 31;
        edge_either = (nearest == 0 || nearest == 31) != (neighbour == 0 || neighbour == 31);
        range_expected = target < -0.5 || target > 31.5;
        range_either = near(target, -0.5) || near(target, 31.5);
        side_expected = high_edge;

        start(scale_value, iref_value);

        // start edge
        @(negedge clk);
        load = load_level;
        code_in = ~nearest[4:0];
        check(name, code === 5'd16, $sformatf("code %0d after the start edge, expected 16", code));
        check(name, done === 1'b0, $sformatf("done %b after the start edge, expected 0", done));

        repeat (4) @(negedge clk);
        check(name, done === 1'b0, $sformatf("done %b after four decisions, expected 0", done));

        // fifth decision
        @(negedge clk);
        ok = done === !(low_edge || high_edge) || (edge_either && is_bit(done));
        check(name, ok, $sformatf("done %b after five decisions, expected %b", done, !(low_edge || high_edge)));
        ok = iref_side === side_expected || (edge_either && is_bit(iref_side));
        check(name, ok, $sformatf("iref_side %b after five decisions, expected %b", iref_side, side_expected));

        repeat (3) @(negedge clk);
        ok = code === nearest[4:0] || code === neighbour[4:0];
        check(name, ok, $sformatf("code %0d, expected %0d (target %.3f LSB)", code, nearest, target));
        check(name, done === 1'b1, $sformatf("done %b after the search, expected 1", done));
        ok = out_of_range === range_expected || (range_either && is_bit(out_of_range));
        check(name, ok, $sformatf("out_of_range %b, expected %b (target %.3f LSB)", out_of_range, range_expected, target));
        check(name, iref_side === 1'b0, $sformatf("iref_side %b after the search, expected 0", iref_side));
        load = 1'b0;
    endtask

    // test_en falls after the given number of decisions, and the logic must hold still
    task automatic abort(input string name, input real scale_value, input real iref_value, input int decisions);
        logic [4:0] held;
        int         rises;

        start(scale_value, iref_value);

        repeat (decisions + 1) @(negedge clk);
        test_en = 1'b0;
        held = code;
        rises = done_rises;

        repeat (8) @(negedge clk);
        check(name, code === held, $sformatf("code %0d after test_en fell, expected it held at %0d", code, held));
        check(name, done === 1'b0 && done_rises == rises, $sformatf("done rose %0d times after test_en fell", done_rises - rises));
        check(name, out_of_range === 1'b0, $sformatf("out_of_range %b after test_en fell, expected 0", out_of_range));
        check(name, iref_side === 1'b0, $sformatf("iref_side %b after test_en fell, expected 0", iref_side));
    endtask

    // one rising clk edge with load high, clk stopped before and after
    task automatic load_once(input string name, input logic [4:0] value);
        code_in = value;
        load = 1'b1;
        #(PERIOD / 10);
        check(name, code === value, $sformatf("code %0d while load is high, expected code_in %0d", code, value));

        #(PERIOD / 2) clk_pulse = 1'b1;
        #(PERIOD / 2) clk_pulse = 1'b0;
        #(PERIOD / 5) load = 1'b0;
        #1;
        check(name, code === value, $sformatf("code %0d after load fell, expected %0d", code, value));

        code_in = ~value;
        #(5 * PERIOD);
        check(name, code === value, $sformatf("code %0d with clk stopped, expected %0d", code, value));
    endtask

    initial begin
        checks = 0;
        failures = 0;
        done_rises = 0;
        clk_run = 1'b0;
        clk_free = 1'b0;
        clk_pulse = 1'b0;
        rst_n = 1'b1;
        test_en = 1'b0;
        load = 1'b0;
        code_in = 5'd0;
        scale = 1.0;
        iref = GOOD_IREF;

        // power-up reset, no clock yet
        #(PERIOD / 10) rst_n = 1'b0;
        #(PERIOD / 10);
        check("power-up reset", code === 5'd14, $sformatf("code %0d, expected 14", code));
        check("power-up reset", done === 1'b0 && out_of_range === 1'b0 && iref_side === 1'b0,
              $sformatf("done %b out_of_range %b iref_side %b, expected 0", done, out_of_range, iref_side));
        #(PERIOD / 10) rst_n = 1'b1;
        clk_run = 1'b1;

        // spread of s across and beyond the DAC's range
        for (int step = 0; step <= 228; step++) begin
            real s;
            s = 0.75 + 0.0025 * step;
            search($sformatf("sweep s %.4f", s), s, GOOD_IREF);
        end

        // range edges, good parts at codes 0 and 31 and parts just beyond
        search("code 31 kept, s 0.8000", 0.8000, GOOD_IREF);
        search("code 31 kept, s 0.7990", 0.7990, GOOD_IREF);
        search("code 31 kept, s 0.7965", 0.7965, GOOD_IREF);
        search("beyond code 31, s 0.7950", 0.7950, GOOD_IREF);
        search("beyond code 31, s 0.7900", 0.7900, GOOD_IREF);
        search("code 0 kept, s 1.2500", 1.2500, GOOD_IREF);
        search("code 0 kept, s 1.2550", 1.2550, GOOD_IREF);
        search("code 0 kept, s 1.2600", 1.2600, GOOD_IREF);
        search("beyond code 0, s 1.2630", 1.2630, GOOD_IREF);
        search("beyond code 0, s 1.2700", 1.2700, GOOD_IREF);

        // tester faults
        search("iref missing, s 1.0000", 1.0000, MISSING_IREF);
        search("iref missing, s 0.8500", 0.8500, MISSING_IREF);
        search("iref missing, s 1.2000", 1.2000, MISSING_IREF);
        search("iref 30% high, s 1.0000", 1.0000, HIGH_IREF);
        search("iref 30% high, s 0.9000", 0.9000, HIGH_IREF);
        search("iref 30% high, s 1.0300", 1.0300, HIGH_IREF);

        // load is for mission mode only
        search("load high in test mode, s 0.9500", 0.95, GOOD_IREF, 1'b1);
        search("load high in test mode, s 1.1800", 1.18, GOOD_IREF, 1'b1);

        // test_en falling mid-search, then a fresh search
        abort("test_en falls after two decisions", 0.90, GOOD_IREF, 2);
        search("fresh search after a stop", 1.10, GOOD_IREF);
        abort("test_en falls during the check at code 31", 1.00, HIGH_IREF, 5);
        search("fresh search after a stop at code 31", 1.00, GOOD_IREF);
        abort("test_en falls during the check at code 0", 1.00, MISSING_IREF, 5);
        search("fresh search after a stop at code 0", 0.95, GOOD_IREF);

        // load with clk stopped after one edge
        @(negedge clk) test_en = 1'b0;
        repeat (2) @(negedge clk);
        clk_run = 1'b0;
        #(PERIOD);
        load_once("load 9 on one edge", 5'd9);
        load_once("load 31 on one edge", 5'd31);
        load_once("load 0 on one edge", 5'd0);
        load_once("load 22 on one edge", 5'd22);
        code_in = 5'd5;
        load = 1'b1;
        #(PERIOD);
        load = 1'b0;
        #1;
        check("load without a clk edge", code === 5'd22, $sformatf("code %0d, expected the stored 22", code));
        clk_run = 1'b1;

        // asynchronous reset after a search and during the check at code 31
        search("search before reset", 0.90, GOOD_IREF);
        @(posedge clk);
        #(3 * PERIOD / 10) rst_n = 1'b0;
        #1;
        check("reset after a search", code === 5'd14, $sformatf("code %0d, expected 14", code));
        check("reset after a search", done === 1'b0 && out_of_range === 1'b0 && iref_side === 1'b0,
              $sformatf("done %b out_of_range %b iref_side %b, expected 0", done, out_of_range, iref_side));
        repeat (3) @(negedge clk);
        check("reset held with test_en high", code === 5'd14 && done === 1'b0,
              $sformatf("code %0d done %b, expected 14 and 0", code, done));
        test_en = 1'b0;
        @(negedge clk) rst_n = 1'b1;

        @(negedge clk);
        scale = 1.0;
        iref = HIGH_IREF;
        test_en = 1'b1;
        repeat (6) @(negedge clk);
        check("reset during the check at code 31", iref_side === 1'b1, $sformatf("iref_side %b before the reset, expected 1", iref_side));
        #(PERIOD / 5) rst_n = 1'b0;
        #1;
        check("reset during the check at code 31", code === 5'd14 && iref_side === 1'b0,
              $sformatf("code %0d iref_side %b, expected 14 and 0", code, iref_side));
        test_en = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        search("search after reset", 1.00, GOOD_IREF);

        $display("logic bench: %0d checks", checks);
        $display("failures = %0d", failures);
        foreach (misses[index])
            $display("%s", misses[index]);
        $finish;
    end

    initial begin
        #(10ms);
        $fatal(1, "logic bench: no result within 10 ms of simulated time");
    end

endmodule
