`timescale 1ns / 1ps

module trim_pair_tb;

    localparam realtime PERIOD = 1000ns;
    localparam real BASE = 0.80;
    localparam real LSB = 0.0145;
    localparam real GOOD_IREF = 1.0;
    localparam real MISSING_IREF = 0.0;
    localparam real HIGH_IREF = 1.3;

    // distance in LSB from a rounding boundary inside which either side passes
    localparam real TIE = 0.01;

    // clock edges recorded per session, enough for two edge checks and a few more
    localparam int SAMPLES = 18;

    typedef struct packed {
        int   nearest;
        int   neighbour;
        bit   at_edge;
        bit   edge_either;
        logic range_expected;
        bit   range_either;
        logic side_expected;
    } expectation_t;

    logic       clk_run;
    logic       clk_free;
    logic       clk_pulse;
    logic       rst_n;
    logic       test_en;
    logic       load;
    logic [4:0] code_in_a;
    logic [4:0] code_in_b;
    logic       pd_a;
    logic       pd_b;
    real        scale_a;
    real        scale_b;
    real        iref;

    logic       cmp;
    logic       cmp_a;
    logic       cmp_b;
    logic [4:0] code_a;
    logic [4:0] code_b;
    logic       done;
    logic       out_of_range_a;
    logic       out_of_range_b;
    logic       iref_side_a;
    logic       iref_side_b;
    logic       sel_b;
    logic       en_a;
    logic       en_b;
    logic       sleep_a;
    logic       sleep_b;
    logic       sleep_ref;

    wire clk = clk_free | clk_pulse;

    int    checks;
    int    failures;
    int    done_rises;
    int    test_mode_sleeps;
    int    output_changes;
    int    sleep_a_changes;
    int    sleep_b_changes;
    string misses[$];

    // stale done flags seen by the last session, read by the cases that need them
    logic  stale_done;
    logic  stale_done_a;
    int    stale_done_b_edges;

    // outputs after each clock edge of the last session, index 0 after the start edge
    logic [4:0] code_a_at [SAMPLES];
    logic [4:0] code_b_at [SAMPLES];
    logic       done_at [SAMPLES];
    logic       out_of_range_a_at [SAMPLES];
    logic       out_of_range_b_at [SAMPLES];
    logic       iref_side_a_at [SAMPLES];
    logic       iref_side_b_at [SAMPLES];
    logic       sel_b_at [SAMPLES];
    logic       en_a_at [SAMPLES];
    logic       en_b_at [SAMPLES];

    trim_pair dut (
        .clk(clk),
        .rst_n(rst_n),
        .test_en(test_en),
        .cmp(cmp),
        .load(load),
        .code_in_a(code_in_a),
        .code_in_b(code_in_b),
        .pd_a(pd_a),
        .pd_b(pd_b),
        .code_a(code_a),
        .code_b(code_b),
        .done(done),
        .out_of_range_a(out_of_range_a),
        .out_of_range_b(out_of_range_b),
        .iref_side_a(iref_side_a),
        .iref_side_b(iref_side_b),
        .sel_b(sel_b),
        .en_a(en_a),
        .en_b(en_b),
        .sleep_a(sleep_a),
        .sleep_b(sleep_b),
        .sleep_ref(sleep_ref)
    );

    trim_analog analog_a (
        .scale(scale_a),
        .iref(iref),
        .test_en(en_a),
        .code(code_a),
        .iref_side(iref_side_a),
        .cmp(cmp_a)
    );

    trim_analog analog_b (
        .scale(scale_b),
        .iref(iref),
        .test_en(en_b),
        .code(code_b),
        .iref_side(iref_side_b),
        .cmp(cmp_b)
    );

    // one comparator, switched between the two sense copies
    assign cmp = sel_b ? cmp_b : cmp_a;

    // 1 MHz test clock, held low while clk_run is low
    always #(PERIOD / 2) clk_free = clk_run && !clk_free;

    always @(posedge done) done_rises++;

    // any sleep high in test mode, at a clk edge or as one changes. The sample
    // is taken 1 ps later, because sleep_ref follows the others a delta later.
    always @(posedge clk or sleep_a or sleep_b or sleep_ref) begin
        #1ps;
        if (test_en === 1'b1 && {sleep_a, sleep_b, sleep_ref} !== 3'b000)
            test_mode_sleeps++;
    end

    always @(code_a or code_b or done or out_of_range_a or out_of_range_b) output_changes++;

    always @(sleep_a) sleep_a_changes++;

    always @(sleep_b) sleep_b_changes++;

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

    function automatic bit near(input real value, input real boundary);
        return value > boundary - TIE && value < boundary + TIE;
    endfunction

    function automatic bit is_bit(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // code position, in LSB, at which the core current equals iref
    function automatic real position(input real scale_value, input real iref_value);
        return (iref_value / scale_value - BASE) / LSB;
    endfunction

    // what one channel's search must give
    function automatic expectation_t expect_search(input real target);
        expectation_t result;
        int           nearest;
        int           neighbour;

        nearest = $rtoi($floor(target + 0.5));
        neighbour = nearest;
        if (near(target + 0.5, $floor(target + 0.5)))
            neighbour = nearest - 1;
        else if (near(target + 0.5, $floor(target + 0.5) + 1.0))
            neighbour = nearest + 1;
        result.nearest = clamp_code(nearest);
        result.neighbour = clamp_code(neighbour);

        result.at_edge = result.nearest == 0 || result.nearest == 31;
        result.edge_either = result.at_edge != (result.neighbour == 0 || result.neighbour == 31);
        result.range_expected = target < -0.5 || target > 31.5;
        result.range_either = near(target, -0.5) || near(target, 31.5);
        result.side_expected = result.nearest == 31;
        return result;
    endfunction

    task automatic record(input int index);
        code_a_at[index] = code_a;
        code_b_at[index] = code_b;
        done_at[index] = done;
        out_of_range_a_at[index] = out_of_range_a;
        out_of_range_b_at[index] = out_of_range_b;
        iref_side_a_at[index] = iref_side_a;
        iref_side_b_at[index] = iref_side_b;
        sel_b_at[index] = sel_b;
        en_a_at[index] = en_a;
        en_b_at[index] = en_b;
    endtask

    // with test_en low after a session, the sequencer must be back in mission mode
    task automatic check_mission(input string name);
        check(name, sel_b === 1'b0 && en_a === 1'b0 && en_b === 1'b0,
              $sformatf("sel_b %b en_a %b en_b %b in mission mode, expected 0", sel_b, en_a, en_b));
        check(name, iref_side_a === 1'b0 && iref_side_b === 1'b0,
              $sformatf("iref_side_a %b iref_side_b %b in mission mode, expected 0", iref_side_a, iref_side_b));
    endtask

    // test_en low for two clock periods, then a rising edge for the next session
    task automatic start(input string name, input real scale_a_value, input real scale_b_value,
                         input real iref_value);
        @(negedge clk);
        test_en = 1'b0;
        scale_a = scale_a_value;
        scale_b = scale_b_value;
        iref = iref_value;
        repeat (2) @(negedge clk);
        check_mission(name);

        stale_done = done;
        stale_done_a = dut.channel_a.done;
        test_en = 1'b1;
        #1;
        check(name, en_a === 1'b0 && en_b === 1'b0,
              $sformatf("en_a %b en_b %b before the start edge, expected 0", en_a, en_b));
    endtask

    // one session from a rising test_en, A then B, with the checks made on the
    // outputs recorded after every clock edge (index 0 follows the start edge)
    task automatic session(input string name, input real scale_a_value, input real scale_b_value,
                           input real iref_value, input logic load_level = 1'b0);
        real          target_a;
        real          target_b;
        expectation_t a;
        expectation_t b;
        logic [4:0]   old_b;
        int           rises;
        int           a_end;
        int           b_start;
        int           b_end;
        int           select;
        int           finish;
        int           bad;
        bit           ok;

        target_a = position(scale_a_value, iref_value);
        target_b = position(scale_b_value, iref_value);
        a = expect_search(target_a);
        b = expect_search(target_b);

        start(name, scale_a_value, scale_b_value, iref_value);
        old_b = code_b;
        rises = done_rises;
        stale_done_b_edges = 0;

        for (int index = 0; index < SAMPLES; index++) begin
            @(negedge clk);
            record(index);
            if (index == 0) begin
                load = load_level;
                code_in_a = ~a.nearest[4:0];
                code_in_b = ~b.nearest[4:0];
            end
            if (dut.channel_b.done === 1'b1 && sel_b_at[index] !== 1'b1)
                stale_done_b_edges++;
        end
        load = 1'b0;

        // A's search, five decisions or six with the edge check
        a_end = a.at_edge ? 6 : 5;
        select = a_end + 1;
        for (int index = SAMPLES - 1; index >= 0; index--)
            if (sel_b_at[index] === 1'b1)
                select = index;
        ok = select == a_end + 1 || (a.edge_either && (select == 6 || select == 7));
        check(name, ok, $sformatf("sel_b rose after edge %0d, expected %0d (A target %.3f LSB)",
                                  select, a_end + 1, target_a));
        a_end = select - 1;
        b_start = select + 1;

        check(name, code_a_at[0] === 5'd16, $sformatf("code_a %0d after the start edge, expected 16", code_a_at[0]));
        ok = code_a_at[SAMPLES - 1] === a.nearest[4:0] || code_a_at[SAMPLES - 1] === a.neighbour[4:0];
        check(name, ok, $sformatf("code_a %0d, expected %0d (target %.3f LSB)", code_a_at[SAMPLES - 1], a.nearest, target_a));
        bad = -1;
        for (int index = 5; index < SAMPLES; index++)
            if (bad < 0 && code_a_at[index] !== code_a_at[SAMPLES - 1])
                bad = index;
        check(name, bad < 0, $sformatf("code_a moved after A's fifth decision, at edge %0d", bad));

        ok = iref_side_a_at[5] === a.side_expected || (a.edge_either && is_bit(iref_side_a_at[5]));
        check(name, ok, $sformatf("iref_side_a %b after five decisions, expected %b", iref_side_a_at[5], a.side_expected));
        bad = -1;
        for (int index = 0; index < SAMPLES; index++)
            if (bad < 0 && index != 5 && iref_side_a_at[index] !== 1'b0)
                bad = index;
        check(name, bad < 0, $sformatf("iref_side_a high outside A's edge check, at edge %0d", bad));

        bad = -1;
        for (int index = 0; index < SAMPLES; index++)
            if (bad < 0 && out_of_range_a_at[index] !== (index < a_end ? 1'b0 : out_of_range_a_at[SAMPLES - 1]))
                bad = index;
        check(name, bad < 0, $sformatf("out_of_range_a changed outside A's last edge, at edge %0d", bad));
        ok = out_of_range_a_at[SAMPLES - 1] === a.range_expected
             || (a.range_either && is_bit(out_of_range_a_at[SAMPLES - 1]));
        check(name, ok, $sformatf("out_of_range_a %b, expected %b (target %.3f LSB)",
                                  out_of_range_a_at[SAMPLES - 1], a.range_expected, target_a));

        // channel select and half-LSB cells
        bad = -1;
        for (int index = 0; index < SAMPLES; index++)
            if (bad < 0 && sel_b_at[index] !== (index >= select))
                bad = index;
        check(name, bad < 0, $sformatf("sel_b %b at edge %0d, expected one rise after edge %0d",
                                       bad < 0 ? 1'b0 : sel_b_at[bad], bad, select));
        bad = -1;
        for (int index = 0; index < SAMPLES; index++)
            if (bad < 0 && (en_a_at[index] !== !sel_b_at[index] || en_b_at[index] !== sel_b_at[index]))
                bad = index;
        check(name, bad < 0, $sformatf("en_a or en_b disagrees with sel_b at edge %0d", bad));

        // B holds its code until one edge after sel_b rose, then searches
        bad = -1;
        for (int index = 0; index < b_start && index < SAMPLES; index++)
            if (bad < 0 && code_b_at[index] !== old_b)
                bad = index;
        check(name, bad < 0, $sformatf("code_b left %0d at edge %0d, before B's start", old_b, bad));
        check(name, b_start < SAMPLES && code_b_at[b_start] === 5'd16,
              $sformatf("code_b %0d one edge after sel_b rose, expected 16", b_start < SAMPLES ? code_b_at[b_start] : 5'bx));

        ok = code_b_at[SAMPLES - 1] === b.nearest[4:0] || code_b_at[SAMPLES - 1] === b.neighbour[4:0];
        check(name, ok, $sformatf("code_b %0d, expected %0d (target %.3f LSB)", code_b_at[SAMPLES - 1], b.nearest, target_b));
        bad = -1;
        for (int index = b_start + 5; index < SAMPLES; index++)
            if (bad < 0 && code_b_at[index] !== code_b_at[SAMPLES - 1])
                bad = index;
        check(name, bad < 0, $sformatf("code_b moved after B's fifth decision, at edge %0d", bad));

        if (b_start + 5 < SAMPLES) begin
            ok = iref_side_b_at[b_start + 5] === b.side_expected
                 || (b.edge_either && is_bit(iref_side_b_at[b_start + 5]));
            check(name, ok, $sformatf("iref_side_b %b after five decisions, expected %b",
                                      iref_side_b_at[b_start + 5], b.side_expected));
        end else begin
            check(name, 1'b0, "B's fifth decision fell outside the recorded edges");
        end
        bad = -1;
        for (int index = 0; index < SAMPLES; index++)
            if (bad < 0 && index != b_start + 5 && iref_side_b_at[index] !== 1'b0)
                bad = index;
        check(name, bad < 0, $sformatf("iref_side_b high outside B's edge check, at edge %0d", bad));

        // done follows B's done by one edge
        b_end = b_start + (b.at_edge ? 6 : 5);
        finish = -1;
        for (int index = SAMPLES - 1; index >= 0; index--)
            if (done_at[index] === 1'b1)
                finish = index;
        ok = finish == b_end + 1 || (b.edge_either && (finish == b_start + 6 || finish == b_start + 7));
        check(name, ok, $sformatf("done rose after edge %0d, expected %0d (B target %.3f LSB)", finish, b_end + 1, target_b));
        if (finish >= 0)
            b_end = finish - 1;
        bad = -1;
        for (int index = 0; index < SAMPLES; index++)
            if (bad < 0 && done_at[index] !== (finish >= 0 && index >= finish))
                bad = index;
        check(name, bad < 0, $sformatf("done %b at edge %0d, expected one rise at edge %0d",
                                       bad < 0 ? 1'b0 : done_at[bad], bad, finish));
        check(name, done_rises - rises == 1, $sformatf("done rose %0d times, expected once", done_rises - rises));

        bad = -1;
        for (int index = b_start; index < SAMPLES; index++)
            if (bad < 0 && out_of_range_b_at[index] !== (index < b_end ? 1'b0 : out_of_range_b_at[SAMPLES - 1]))
                bad = index;
        check(name, bad < 0, $sformatf("out_of_range_b changed outside B's last edge, at edge %0d", bad));
        ok = out_of_range_b_at[SAMPLES - 1] === b.range_expected
             || (b.range_either && is_bit(out_of_range_b_at[SAMPLES - 1]));
        check(name, ok, $sformatf("out_of_range_b %b, expected %b (target %.3f LSB)",
                                  out_of_range_b_at[SAMPLES - 1], b.range_expected, target_b));
    endtask

    // waits in a session until B has made the given number of decisions
    task automatic run_into_b(input string name, input int decisions);
        int edges;

        edges = 0;
        while (sel_b !== 1'b1 && edges < SAMPLES) begin
            @(negedge clk);
            edges++;
        end
        check(name, sel_b === 1'b1, "sel_b never rose");
        repeat (decisions + 1) @(negedge clk);
    endtask

    // test_en falls during one channel's search, and both channels must hold still
    task automatic abort(input string name, input real scale_a_value, input real scale_b_value,
                         input real iref_value, input bit channel_b, input int decisions,
                         input logic side_expected = 1'b0);
        logic [4:0] held_a;
        logic [4:0] held_b;
        logic       range_a;
        int         rises;

        start(name, scale_a_value, scale_b_value, iref_value);
        held_b = code_b;
        if (channel_b)
            run_into_b(name, decisions);
        else
            repeat (decisions + 1) @(negedge clk);

        // the case must catch the edge check it names
        if (side_expected)
            check(name, (channel_b ? iref_side_b : iref_side_a) === 1'b1,
                  $sformatf("iref_side_%s low before test_en fell, expected 1", channel_b ? "b" : "a"));

        test_en = 1'b0;
        held_a = code_a;
        range_a = out_of_range_a;
        if (channel_b)
            held_b = code_b;
        rises = done_rises;
        #1;
        check(name, en_a === 1'b0 && en_b === 1'b0, $sformatf("en_a %b en_b %b after test_en fell, expected 0", en_a, en_b));

        repeat (8) @(negedge clk);
        check(name, code_a === held_a, $sformatf("code_a %0d after test_en fell, expected it held at %0d", code_a, held_a));
        check(name, code_b === held_b, $sformatf("code_b %0d after test_en fell, expected it held at %0d", code_b, held_b));
        check(name, done === 1'b0 && done_rises == rises, $sformatf("done %b, rose %0d times after test_en fell", done, done_rises - rises));
        if (channel_b) begin
            check(name, out_of_range_a === range_a, $sformatf("out_of_range_a %b after test_en fell, expected it held at %b", out_of_range_a, range_a));
            check(name, out_of_range_b === 1'b0, $sformatf("out_of_range_b %b after test_en fell, expected 0", out_of_range_b));
        end else begin
            check(name, out_of_range_a === 1'b0, $sformatf("out_of_range_a %b after test_en fell, expected 0", out_of_range_a));
        end
        check_mission(name);
    endtask

    // asynchronous reset in the middle of one channel's search, held with test_en high
    task automatic reset_during(input string name, input real scale_a_value, input real scale_b_value,
                                input real iref_value, input bit channel_b, input int decisions,
                                input logic side_expected = 1'b0);
        start(name, scale_a_value, scale_b_value, iref_value);
        if (channel_b)
            run_into_b(name, decisions);
        else
            repeat (decisions + 1) @(negedge clk);

        if (side_expected)
            check(name, (channel_b ? iref_side_b : iref_side_a) === 1'b1,
                  $sformatf("iref_side_%s low before the reset, expected 1", channel_b ? "b" : "a"));

        #(PERIOD / 5) rst_n = 1'b0;
        #1;
        check(name, code_a === 5'd14 && code_b === 5'd14, $sformatf("code_a %0d code_b %0d, expected 14", code_a, code_b));
        check(name, done === 1'b0 && out_of_range_a === 1'b0 && out_of_range_b === 1'b0,
              $sformatf("done %b out_of_range_a %b out_of_range_b %b, expected 0", done, out_of_range_a, out_of_range_b));
        check(name, iref_side_a === 1'b0 && iref_side_b === 1'b0 && sel_b === 1'b0 && en_a === 1'b0 && en_b === 1'b0,
              $sformatf("iref_side_a %b iref_side_b %b sel_b %b en_a %b en_b %b, expected 0",
                        iref_side_a, iref_side_b, sel_b, en_a, en_b));

        repeat (3) @(negedge clk);
        check(name, code_a === 5'd14 && code_b === 5'd14 && done === 1'b0 && sel_b === 1'b0 && en_a === 1'b0 && en_b === 1'b0,
              $sformatf("code_a %0d code_b %0d done %b sel_b %b en_a %b en_b %b with reset held and test_en high",
                        code_a, code_b, done, sel_b, en_a, en_b));
        test_en = 1'b0;
        @(negedge clk) rst_n = 1'b1;
    endtask

    // the same session with pd low and then with the given pd levels, which
    // test mode ignores
    task automatic session_in_power_down(input string name, input real scale_a_value, input real scale_b_value,
                                         input real iref_value, input logic pd_a_level, input logic pd_b_level);
        logic [4:0] pd_low_code_a;
        logic [4:0] pd_low_code_b;
        logic       pd_low_done;
        logic       pd_low_range_a;
        logic       pd_low_range_b;
        int         misses;

        pd_a = 1'b0;
        pd_b = 1'b0;
        session({name, ", pd low"}, scale_a_value, scale_b_value, iref_value);
        pd_low_code_a = code_a;
        pd_low_code_b = code_b;
        pd_low_done = done;
        pd_low_range_a = out_of_range_a;
        pd_low_range_b = out_of_range_b;

        pd_a = pd_a_level;
        pd_b = pd_b_level;
        misses = test_mode_sleeps;
        session({name, ", pd high"}, scale_a_value, scale_b_value, iref_value);
        check(name, test_mode_sleeps == misses && {sleep_a, sleep_b, sleep_ref} === 3'b000,
              $sformatf("sleep_a %b sleep_b %b sleep_ref %b, a sleep high %0d times during the session",
                        sleep_a, sleep_b, sleep_ref, test_mode_sleeps - misses));
        check(name, code_a === pd_low_code_a && code_b === pd_low_code_b && done === pd_low_done,
              $sformatf("code_a %0d code_b %0d done %b with pd high, expected %0d, %0d and %b as with pd low",
                        code_a, code_b, done, pd_low_code_a, pd_low_code_b, pd_low_done));
        check(name, out_of_range_a === pd_low_range_a && out_of_range_b === pd_low_range_b,
              $sformatf("out_of_range_a %b out_of_range_b %b with pd high, expected %b and %b as with pd low",
                        out_of_range_a, out_of_range_b, pd_low_range_a, pd_low_range_b));
        pd_a = 1'b0;
        pd_b = 1'b0;
    endtask

    function automatic bit sleeps_follow();
        return sleep_a === pd_a && sleep_b === pd_b && sleep_ref === (pd_a && pd_b);
    endfunction

    // one channel's pd toggled every 3/8 of a period from a quarter period on,
    // so that from a falling clk edge the toggles land on both clk edges. Its
    // sleep must follow, and the other channel's sleep and every output must hold.
    task automatic toggle_pd(input string name, input bit channel_b);
        int changes;
        int other_changes;
        int missed;

        // the counts are taken after the levels that the caller set have settled
        #(PERIOD / 4);
        changes = output_changes;
        other_changes = channel_b ? sleep_a_changes : sleep_b_changes;
        missed = 0;
        for (int step = 0; step < 16; step++) begin
            if (channel_b)
                pd_b = !pd_b;
            else
                pd_a = !pd_a;
            #1;
            if (!sleeps_follow())
                missed++;
            #(3 * PERIOD / 8 - 1);
        end
        check(name, missed == 0, $sformatf("sleep_a, sleep_b or sleep_ref wrong at %0d of 16 toggles of pd_%s",
                                           missed, channel_b ? "b" : "a"));
        check(name, (channel_b ? sleep_a_changes : sleep_b_changes) == other_changes,
              $sformatf("sleep_%s changed %0d times while only pd_%s toggled", channel_b ? "a" : "b",
                        (channel_b ? sleep_a_changes : sleep_b_changes) - other_changes, channel_b ? "b" : "a"));
        check(name, output_changes == changes,
              $sformatf("a code, done or out_of_range changed %0d times while pd_%s toggled",
                        output_changes - changes, channel_b ? "b" : "a"));
    endtask

    // power-down in mission mode after a session, then test_en raised with
    // both channels asleep, which must start a session that lands the same codes
    task automatic mission_power_down(input string name, input real scale_a_value, input real scale_b_value,
                                      input real iref_value);
        logic [4:0] held_code_a;
        logic [4:0] held_code_b;
        logic       held_done;
        logic       held_range_a;
        logic       held_range_b;
        int         changes;
        int         misses;
        int         missed;

        session(name, scale_a_value, scale_b_value, iref_value);
        @(negedge clk);
        test_en = 1'b0;
        repeat (2) @(negedge clk);
        held_code_a = code_a;
        held_code_b = code_b;
        held_done = done;
        held_range_a = out_of_range_a;
        held_range_b = out_of_range_b;
        changes = output_changes;

        // every pair of pd levels, each held over a clk edge
        missed = 0;
        #(PERIOD / 4);
        for (int levels = 0; levels < 4; levels++) begin
            pd_a = levels[0];
            pd_b = levels[1];
            #1;
            if (!sleeps_follow())
                missed++;
            @(negedge clk);
            if (!sleeps_follow())
                missed++;
            #(PERIOD / 4);
        end
        check(name, missed == 0, $sformatf("sleep_a, sleep_b or sleep_ref wrong at %0d of 8 samples in mission mode", missed));
        check(name, code_a === held_code_a && code_b === held_code_b && done === held_done && output_changes == changes,
              $sformatf("code_a %0d code_b %0d done %b in power-down, expected them held at %0d, %0d and %b",
                        code_a, code_b, done, held_code_a, held_code_b, held_done));
        check(name, out_of_range_a === held_range_a && out_of_range_b === held_range_b,
              $sformatf("out_of_range_a %b out_of_range_b %b in power-down, expected them held at %b and %b",
                        out_of_range_a, out_of_range_b, held_range_a, held_range_b));

        // each channel's pd toggled with the other's at both levels
        @(negedge clk);
        pd_a = 1'b0;
        pd_b = 1'b0;
        toggle_pd({name, ", pd_a toggled with pd_b low"}, 1'b0);
        @(negedge clk);
        pd_b = 1'b1;
        toggle_pd({name, ", pd_a toggled with pd_b high"}, 1'b0);
        @(negedge clk);
        pd_a = 1'b0;
        pd_b = 1'b0;
        toggle_pd({name, ", pd_b toggled with pd_a low"}, 1'b1);
        @(negedge clk);
        pd_a = 1'b1;
        toggle_pd({name, ", pd_b toggled with pd_a high"}, 1'b1);

        pd_a = 1'b1;
        pd_b = 1'b1;
        @(negedge clk);
        misses = test_mode_sleeps;
        #(PERIOD / 4) test_en = 1'b1;
        #1;
        check(name, {sleep_a, sleep_b, sleep_ref} === 3'b000,
              $sformatf("sleep_a %b sleep_b %b sleep_ref %b just after test_en rose with pd high, expected 0",
                        sleep_a, sleep_b, sleep_ref));
        repeat (SAMPLES) @(negedge clk);
        check(name, test_mode_sleeps == misses, $sformatf("a sleep high %0d times during the session with pd high",
                                                      test_mode_sleeps - misses));
        check(name, code_a === held_code_a && code_b === held_code_b && done === held_done,
              $sformatf("code_a %0d code_b %0d done %b after a session with pd high, expected %0d, %0d and %b",
                        code_a, code_b, done, held_code_a, held_code_b, held_done));
        check(name, out_of_range_a === held_range_a && out_of_range_b === held_range_b,
              $sformatf("out_of_range_a %b out_of_range_b %b after a session with pd high, expected %b and %b",
                        out_of_range_a, out_of_range_b, held_range_a, held_range_b));
        pd_a = 1'b0;
        pd_b = 1'b0;
    endtask

    // one rising clk edge with load high, clk stopped before and after
    task automatic load_once(input string name, input logic [4:0] value_a, input logic [4:0] value_b);
        code_in_a = value_a;
        code_in_b = value_b;
        load = 1'b1;
        #(PERIOD / 10);
        check(name, code_a === value_a && code_b === value_b,
              $sformatf("codes %0d and %0d while load is high, expected code_in %0d and %0d", code_a, code_b, value_a, value_b));

        #(PERIOD / 2) clk_pulse = 1'b1;
        #(PERIOD / 2) clk_pulse = 1'b0;
        #(PERIOD / 5) load = 1'b0;
        #1;
        check(name, code_a === value_a && code_b === value_b,
              $sformatf("codes %0d and %0d after load fell, expected %0d and %0d", code_a, code_b, value_a, value_b));

        code_in_a = ~value_a;
        code_in_b = ~value_b;
        #(5 * PERIOD);
        check(name, code_a === value_a && code_b === value_b,
              $sformatf("codes %0d and %0d with clk stopped, expected %0d and %0d", code_a, code_b, value_a, value_b));
        check_mission(name);
    endtask

    initial begin
        int changes;

        checks = 0;
        failures = 0;
        done_rises = 0;
        test_mode_sleeps = 0;
        output_changes = 0;
        sleep_a_changes = 0;
        sleep_b_changes = 0;
        clk_run = 1'b0;
        clk_free = 1'b0;
        clk_pulse = 1'b0;
        rst_n = 1'b1;
        test_en = 1'b0;
        load = 1'b0;
        code_in_a = 5'd0;
        code_in_b = 5'd0;
        pd_a = 1'b0;
        pd_b = 1'b0;
        scale_a = 1.0;
        scale_b = 1.0;
        iref = GOOD_IREF;

        // power-up reset, no clock yet
        #(PERIOD / 10) rst_n = 1'b0;
        #(PERIOD / 10);
        check("power-up reset", code_a === 5'd14 && code_b === 5'd14, $sformatf("code_a %0d code_b %0d, expected 14", code_a, code_b));
        check("power-up reset", done === 1'b0 && out_of_range_a === 1'b0 && out_of_range_b === 1'b0,
              $sformatf("done %b out_of_range_a %b out_of_range_b %b, expected 0", done, out_of_range_a, out_of_range_b));
        check("power-up reset", iref_side_a === 1'b0 && iref_side_b === 1'b0 && sel_b === 1'b0 && en_a === 1'b0 && en_b === 1'b0,
              $sformatf("iref_side_a %b iref_side_b %b sel_b %b en_a %b en_b %b, expected 0",
                        iref_side_a, iref_side_b, sel_b, en_a, en_b));
        #(PERIOD / 10) rst_n = 1'b1;
        clk_run = 1'b1;

        // s across and beyond the DAC's range, the channels running opposite ways
        for (int step = 0; step <= 228; step++) begin
            real s_a;
            real s_b;
            s_a = 0.75 + 0.0025 * step;
            s_b = 1.32 - 0.0025 * step;
            session($sformatf("opposite sweep, s %.4f and %.4f", s_a, s_b), s_a, s_b, GOOD_IREF);
        end

        // same span, B's s stepped through it in a scattered order
        for (int step = 0; step <= 228; step++) begin
            real s_a;
            real s_b;
            s_a = 0.75 + 0.0025 * step;
            s_b = 0.75 + 0.0025 * ((step * 97) % 229);
            session($sformatf("scattered sweep, s %.4f and %.4f", s_a, s_b), s_a, s_b, GOOD_IREF);
        end

        // equal s on both channels
        session("equal s 1.0000", 1.0, 1.0, GOOD_IREF);
        session("equal s 0.8500", 0.85, 0.85, GOOD_IREF);
        session("equal s 1.1980", 1.198, 1.198, GOOD_IREF);

        // range edges on either channel, good parts at codes 0 and 31 and parts just beyond
        session("code 31 on A, code 0 on B", 0.8000, 1.2500, GOOD_IREF);
        session("code 0 on A, code 31 on B", 1.2500, 0.8000, GOOD_IREF);
        session("code 31 kept on A, s 0.7965", 0.7965, 1.0000, GOOD_IREF);
        session("code 31 kept on B, s 0.7965", 1.0000, 0.7965, GOOD_IREF);
        session("code 0 kept on A, s 1.2600", 1.2600, 1.0000, GOOD_IREF);
        session("code 0 kept on B, s 1.2600", 1.0000, 1.2600, GOOD_IREF);
        session("beyond code 31 on A", 0.7900, 1.0000, GOOD_IREF);
        session("beyond code 31 on B", 1.0000, 0.7900, GOOD_IREF);
        session("beyond code 0 on A", 1.2700, 1.0000, GOOD_IREF);
        session("beyond code 0 on B", 1.0000, 1.2700, GOOD_IREF);
        session("beyond code 31 on A, beyond code 0 on B", 0.7950, 1.2630, GOOD_IREF);
        session("beyond code 0 on A, beyond code 31 on B", 1.2630, 0.7950, GOOD_IREF);
        session("code 31 on both", 0.8000, 0.7990, GOOD_IREF);
        session("code 0 on both", 1.2550, 1.2500, GOOD_IREF);

        // tester faults, which both channels must flag
        session("iref missing, s 1.0000 and 1.0000", 1.0000, 1.0000, MISSING_IREF);
        session("iref missing, s 0.8500 and 1.2000", 0.8500, 1.2000, MISSING_IREF);
        session("iref missing, s 1.2000 and 0.8500", 1.2000, 0.8500, MISSING_IREF);
        session("iref 30% high, s 1.0000 and 1.0000", 1.0000, 1.0000, HIGH_IREF);
        session("iref 30% high, s 0.9000 and 1.0300", 0.9000, 1.0300, HIGH_IREF);
        session("iref 30% high, s 1.0300 and 0.9000", 1.0300, 0.9000, HIGH_IREF);

        // load is for mission mode only
        session("load high in test mode, s 0.9500 and 1.1800", 0.95, 1.18, GOOD_IREF, 1'b1);
        session("load high in test mode, s 1.1800 and 0.9500", 1.18, 0.95, GOOD_IREF, 1'b1);

        // a second session after a full one, while both channels' old done is still high
        session("full session", 0.90, 1.10, GOOD_IREF);
        session("second session", 1.10, 0.90, GOOD_IREF);
        check("second session", stale_done === 1'b1 && stale_done_a === 1'b1,
              $sformatf("done %b and A's done %b before the start edge, expected the first session's 1", stale_done, stale_done_a));
        check("second session", stale_done_b_edges >= 6,
              $sformatf("B's old done high at %0d edges before B's start, expected at least 6", stale_done_b_edges));

        // test_en falling mid-search, each followed by a fresh session
        abort("test_en falls after two decisions of A", 0.90, 1.05, GOOD_IREF, 1'b0, 2);
        session("fresh session after a stop in A", 1.10, 0.95, GOOD_IREF);
        abort("test_en falls as sel_b rises", 0.95, 1.05, GOOD_IREF, 1'b1, -1);
        session("fresh session after a stop before B", 1.05, 0.95, GOOD_IREF);
        abort("test_en falls at B's start", 1.05, 0.90, GOOD_IREF, 1'b1, 0);
        session("fresh session after a stop at B's start", 0.92, 1.12, GOOD_IREF);
        abort("test_en falls after two decisions of B", 1.00, 1.15, GOOD_IREF, 1'b1, 2);
        session("fresh session after a stop in B", 1.15, 1.00, GOOD_IREF);
        abort("test_en falls after four decisions of B", 0.85, 1.20, GOOD_IREF, 1'b1, 4);
        session("fresh session after a late stop in B", 1.20, 0.85, GOOD_IREF);
        abort("test_en falls during B's check at code 31", 1.00, 1.00, HIGH_IREF, 1'b1, 5, 1'b1);
        session("fresh session after a stop at B's code 31", 1.00, 1.00, GOOD_IREF);
        abort("test_en falls during B's check at code 0", 1.00, 1.00, MISSING_IREF, 1'b1, 5);
        session("fresh session after a stop at B's code 0", 0.95, 1.05, GOOD_IREF);

        // test_en falls between B's last decision and done, which must still rise
        start("test_en falls after B's last decision", 1.00, 1.00, GOOD_IREF);
        run_into_b("test_en falls after B's last decision", 5);
        test_en = 1'b0;
        @(negedge clk);
        check("test_en falls after B's last decision", done === 1'b1 && code_a === 5'd14 && code_b === 5'd14,
              $sformatf("done %b code_a %0d code_b %0d, expected 1, 14 and 14", done, code_a, code_b));
        session("fresh session after a stop at the end", 1.08, 0.88, GOOD_IREF);

        // pd high throughout a session, on either channel and on both
        session_in_power_down("pd_a in test mode", 0.90, 1.10, GOOD_IREF, 1'b1, 1'b0);
        session_in_power_down("pd_b in test mode", 0.90, 1.10, GOOD_IREF, 1'b0, 1'b1);
        session_in_power_down("pd_a and pd_b in test mode", 1.10, 0.90, GOOD_IREF, 1'b1, 1'b1);
        session_in_power_down("pd_a and pd_b in test mode, code 31 on A, code 0 on B", 0.8000, 1.2500, GOOD_IREF, 1'b1, 1'b1);
        session_in_power_down("pd_a and pd_b in test mode, beyond code 0 on A, beyond code 31 on B", 1.2700, 0.7900, GOOD_IREF, 1'b1, 1'b1);
        session_in_power_down("pd_a and pd_b in test mode, iref missing", 1.0000, 1.0000, MISSING_IREF, 1'b1, 1'b1);
        session_in_power_down("pd_a and pd_b in test mode, iref 30% high", 0.9000, 1.0300, HIGH_IREF, 1'b1, 1'b1);

        // pd in mission mode, with clk running
        mission_power_down("pd in mission mode, s 0.9500 and 1.0500", 0.95, 1.05, GOOD_IREF);
        mission_power_down("pd in mission mode, beyond code 31 on A, beyond code 0 on B", 0.7900, 1.2700, GOOD_IREF);
        mission_power_down("pd in mission mode, beyond code 0 on A, beyond code 31 on B", 1.2700, 0.7900, GOOD_IREF);

        // load with clk stopped after one edge
        @(negedge clk) test_en = 1'b0;
        repeat (2) @(negedge clk);
        clk_run = 1'b0;
        #(PERIOD);
        load_once("load 9 and 22 on one edge", 5'd9, 5'd22);
        load_once("load 31 and 0 on one edge", 5'd31, 5'd0);
        load_once("load 0 and 31 on one edge", 5'd0, 5'd31);
        load_once("load 22 and 9 on one edge", 5'd22, 5'd9);
        code_in_a = 5'd5;
        code_in_b = 5'd27;
        load = 1'b1;
        #(PERIOD);
        load = 1'b0;
        #1;
        check("load without a clk edge", code_a === 5'd22 && code_b === 5'd9,
              $sformatf("codes %0d and %0d, expected the stored 22 and 9", code_a, code_b));
        toggle_pd("pd_a toggled with clk stopped", 1'b0);
        toggle_pd("pd_b toggled with clk stopped", 1'b1);
        pd_a = 1'b1;
        pd_b = 1'b1;
        #1;
        changes = sleep_a_changes + sleep_b_changes;
        load_once("load 13 and 18 with pd_a and pd_b high", 5'd13, 5'd18);
        check("load 13 and 18 with pd_a and pd_b high",
              {sleep_a, sleep_b, sleep_ref} === 3'b111 && sleep_a_changes + sleep_b_changes == changes,
              $sformatf("sleep_a %b sleep_b %b sleep_ref %b, changed during the load, expected 1 throughout",
                        sleep_a, sleep_b, sleep_ref));
        pd_a = 1'b0;
        pd_b = 1'b0;
        clk_run = 1'b1;

        // stored codes survive a session's wait and are B's old code while A searches
        session("session after load", 1.02, 0.97, GOOD_IREF);

        // asynchronous reset during each channel's search
        reset_during("reset after two decisions of A", 0.90, 1.10, GOOD_IREF, 1'b0, 2);
        session("session after a reset in A", 0.90, 1.10, GOOD_IREF);
        reset_during("reset at B's start", 1.10, 0.90, GOOD_IREF, 1'b1, 0);
        session("session after a reset at B's start", 1.10, 0.90, GOOD_IREF);
        reset_during("reset after three decisions of B", 0.95, 1.15, GOOD_IREF, 1'b1, 3);
        session("session after a reset in B", 0.95, 1.15, GOOD_IREF);
        reset_during("reset during A's check at code 31", 1.00, 1.00, HIGH_IREF, 1'b0, 5, 1'b1);
        session("session after a reset at A's code 31", 1.00, 1.00, GOOD_IREF);
        reset_during("reset during B's check at code 31", 1.00, 1.00, HIGH_IREF, 1'b1, 5, 1'b1);
        session("session after a reset at B's code 31", 1.00, 1.00, GOOD_IREF);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        foreach (misses[index])
            $display("%s", misses[index]);
        $finish;
    end

    initial begin
        #(40ms);
        $fatal(1, "pair logic bench: no result within 40 ms of simulated time");
    end

endmodule
