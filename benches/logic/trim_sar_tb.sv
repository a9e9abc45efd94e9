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
    logic       pd;
    real        scale;
    real        iref;

    logic       cmp;
    logic [4:0] code;
    logic       done;
    logic       out_of_range;
    logic       iref_side;
    logic       sleep;

    wire clk = clk_free | clk_pulse;

    int    checks;
    int    failures;
    int    done_rises;
    int    test_mode_sleeps;
    int    output_changes;
    int    sleep_changes;
    string misses[$];

    trim_sar dut (
        .clk(clk),
        .rst_n(rst_n),
        .test_en(test_en),
        .cmp(cmp),
        .load(load),
        .code_in(code_in),
        .pd(pd),
        .code(code),
        .done(done),
        .out_of_range(out_of_range),
        .iref_side(iref_side),
        .sleep(sleep)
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

    // sleep high in test mode, at a clk edge or as it changes
    always @(posedge clk or sleep)
        if (test_en === 1'b1 && sleep !== 1'b0)
            test_mode_sleeps++;

    always @(code or done or out_of_range) output_changes++;

    always @(sleep) sleep_changes++;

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

    // the same search with pd low and then with pd high, which test mode ignores
    task automatic search_in_power_down(input string name, input real scale_value, input real iref_value);
        logic [4:0] pd_low_code;
        logic       pd_low_done;
        logic       pd_low_range;
        int         misses;

        pd = 1'b0;
        search({name, ", pd low"}, scale_value, iref_value);
        pd_low_code = code;
        pd_low_done = done;
        pd_low_range = out_of_range;

        pd = 1'b1;
        misses = test_mode_sleeps;
        search({name, ", pd high"}, scale_value, iref_value);
        check(name, test_mode_sleeps == misses && sleep === 1'b0,
              $sformatf("sleep %b, high %0d times during the search with pd high", sleep, test_mode_sleeps - misses));
        check(name, code === pd_low_code && done === pd_low_done && out_of_range === pd_low_range,
              $sformatf("code %0d done %b out_of_range %b with pd high, expected %0d, %b and %b as with pd low",
                        code, done, out_of_range, pd_low_code, pd_low_done, pd_low_range));
        pd = 1'b0;
    endtask

    // pd toggled every 3/8 of a period from a quarter period on, so that from a
    // falling clk edge the toggles land on both clk edges. sleep must follow pd
    // and the outputs must hold.
    task automatic toggle_pd(input string name);
        int changes;
        int missed;

        changes = output_changes;
        missed = 0;
        #(PERIOD / 4);
        for (int step = 0; step < 16; step++) begin
            pd = !pd;
            #1;
            if (sleep !== pd)
                missed++;
            #(3 * PERIOD / 8 - 1);
        end
        check(name, missed == 0, $sformatf("sleep missed pd at %0d of 16 toggles", missed));
        check(name, output_changes == changes,
              $sformatf("code, done or out_of_range changed %0d times while pd toggled", output_changes - changes));
    endtask

    // power-down in mission mode after a search, then test_en raised with pd
    // still high, which must start a search that lands the same code
    task automatic mission_power_down(input string name, input real scale_value, input real iref_value);
        logic [4:0] held_code;
        logic       held_done;
        logic       held_range;
        int         changes;
        int         misses;

        search(name, scale_value, iref_value);
        @(negedge clk);
        test_en = 1'b0;
        repeat (2) @(negedge clk);
        held_code = code;
        held_done = done;
        held_range = out_of_range;
        changes = output_changes;

        #(PERIOD / 4) pd = 1'b1;
        #1;
        check(name, sleep === 1'b1, $sformatf("sleep %b with pd high in mission mode, expected 1", sleep));
        repeat (3) @(negedge clk);
        check(name, code === held_code && done === held_done && out_of_range === held_range && output_changes == changes,
              $sformatf("code %0d done %b out_of_range %b with pd high, expected them held at %0d, %b and %b",
                        code, done, out_of_range, held_code, held_done, held_range));

        toggle_pd(name);

        @(negedge clk);
        misses = test_mode_sleeps;
        #(PERIOD / 4) test_en = 1'b1;
        #1;
        check(name, sleep === 1'b0, $sformatf("sleep %b just after test_en rose with pd high, expected 0", sleep));
        repeat (10) @(negedge clk);
        check(name, test_mode_sleeps == misses, $sformatf("sleep high %0d times during the search with pd high", test_mode_sleeps - misses));
        check(name, code === held_code && done === held_done && out_of_range === held_range,
              $sformatf("code %0d done %b out_of_range %b after a search with pd high, expected %0d, %b and %b",
                        code, done, out_of_range, held_code, held_done, held_range));
        pd = 1'b0;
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
        int changes;

        checks = 0;
        failures = 0;
        done_rises = 0;
        test_mode_sleeps = 0;
        output_changes = 0;
        sleep_changes = 0;
        clk_run = 1'b0;
        clk_free = 1'b0;
        clk_pulse = 1'b0;
        rst_n = 1'b1;
        test_en = 1'b0;
        load = 1'b0;
        code_in = 5'd0;
        pd = 1'b0;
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

        // pd high throughout a search
        search_in_power_down("pd in test mode, s 1.0000", 1.0000, GOOD_IREF);
        search_in_power_down("pd in test mode, code 31 kept", 0.8000, GOOD_IREF);
        search_in_power_down("pd in test mode, code 0 kept", 1.2500, GOOD_IREF);
        search_in_power_down("pd in test mode, beyond code 31", 0.7900, GOOD_IREF);
        search_in_power_down("pd in test mode, beyond code 0", 1.2700, GOOD_IREF);
        search_in_power_down("pd in test mode, iref missing", 1.0000, MISSING_IREF);
        search_in_power_down("pd in test mode, iref 30% high", 1.0000, HIGH_IREF);

        // pd in mission mode, with clk running
        mission_power_down("pd in mission mode, s 0.9000", 0.9000, GOOD_IREF);
        mission_power_down("pd in mission mode, beyond code 31", 0.7900, GOOD_IREF);
        mission_power_down("pd in mission mode, beyond code 0", 1.2700, GOOD_IREF);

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
        toggle_pd("pd toggled with clk stopped");
        check("pd toggled with clk stopped", code === 5'd22, $sformatf("code %0d, expected the stored 22", code));
        pd = 1'b1;
        #1;
        changes = sleep_changes;
        load_once("load 13 with pd high", 5'd13);
        check("load 13 with pd high", sleep === 1'b1 && sleep_changes == changes,
              $sformatf("sleep %b, changed %0d times during the load, expected 1 throughout", sleep, sleep_changes - changes));
        pd = 1'b0;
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
