`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS = 20000.0;
    localparam real ITEST_UA = 1.00;
    localparam real SWEEP_LOW_UA = 0.80;
    localparam real SWEEP_STEP_UA = 0.002;
    localparam int SWEEP_POINTS = 201;
    localparam int DONE_EDGE = 8;
    localparam int HOLD_EDGES = 4;
    localparam real TOLERANCE = 1.0e-9;

    real        temp_c = 27.0;
    real        itest_ua = ITEST_UA;
    logic       tclk = 1'b0;
    logic       rst_n;
    logic       search = 1'b0;
    logic [5:0] trim = 6'd25;
    logic [5:0] ideal_code, nominal_code;
    logic       ideal_done, nominal_done;
    logic       ideal_cmp, nominal_cmp;
    real        ideal_icore, ideal_imaster, ideal_icopy;
    real        nominal_icore, nominal_imaster, nominal_icopy;

    // exact weights and no trip shift, so every search must end on the nearest code
    revtrim_model #(
        .MASTER_FIXED(115.0),
        .MASTER_BIT0 (1.0),
        .MASTER_BIT1 (2.0),
        .MASTER_BIT2 (4.0),
        .MASTER_BIT3 (8.0),
        .MASTER_BIT4 (16.0),
        .MASTER_BIT5 (32.0),
        .COPY_FIXED  (114.5),
        .COPY_BIT0   (1.0),
        .COPY_BIT1   (2.0),
        .COPY_BIT2   (4.0),
        .COPY_BIT3   (8.0),
        .COPY_BIT4   (16.0),
        .COPY_BIT5   (32.0),
        .CMP_OFFSET  (0.0),
        .V_PIN       (0.0)
    ) ideal_dut (
        .temp_c     (temp_c),
        .itest_ua   (itest_ua),
        .tclk       (tclk),
        .rst_n      (rst_n),
        .search     (search),
        .trim       (trim),
        .dac_cc     (6'd0),
        .dac_ota    (6'd0),
        .dac_fb     (6'd0),
        .code       (ideal_code),
        .done       (ideal_done),
        .cmp        (ideal_cmp),
        .icore_ua   (ideal_icore),
        .imaster_ua (ideal_imaster),
        .icopy_ua   (ideal_icopy),
        .iout_cc_ua (),
        .iout_ota_ua(),
        .iout_fb_ua ()
    );

    revtrim_model nominal_dut (
        .temp_c     (temp_c),
        .itest_ua   (itest_ua),
        .tclk       (tclk),
        .rst_n      (rst_n),
        .search     (search),
        .trim       (trim),
        .dac_cc     (6'd0),
        .dac_ota    (6'd0),
        .dac_fb     (6'd0),
        .code       (nominal_code),
        .done       (nominal_done),
        .cmp        (nominal_cmp),
        .icore_ua   (nominal_icore),
        .imaster_ua (nominal_imaster),
        .icopy_ua   (nominal_icopy),
        .iout_cc_ua (),
        .iout_ota_ua(),
        .iout_fb_ua ()
    );

    always #(PERIOD_NS / 2) tclk = ~tclk;

    int rising_edges = 0;
    always @(posedge tclk) rising_edges++;

    // counting
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("check failed: %s", what);
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic bit near(input real value, input real expected);
        return magnitude(value - expected) <= TOLERANCE * magnitude(expected);
    endfunction

    // mirror units from each instance's own parameters
    function automatic real weighted(input logic [5:0] bits, input real fixed, input real bit0, input real bit1,
                                     input real bit2, input real bit3, input real bit4, input real bit5);
        return fixed + bits[0] * bit0 + bits[1] * bit1 + bits[2] * bit2 + bits[3] * bit3 + bits[4] * bit4 + bits[5] * bit5;
    endfunction

    function automatic real ideal_master_units(input logic [5:0] bits);
        return weighted(bits, ideal_dut.MASTER_FIXED, ideal_dut.MASTER_BIT0, ideal_dut.MASTER_BIT1, ideal_dut.MASTER_BIT2,
                        ideal_dut.MASTER_BIT3, ideal_dut.MASTER_BIT4, ideal_dut.MASTER_BIT5);
    endfunction

    function automatic real nominal_master_units(input logic [5:0] bits);
        return weighted(bits, nominal_dut.MASTER_FIXED, nominal_dut.MASTER_BIT0, nominal_dut.MASTER_BIT1, nominal_dut.MASTER_BIT2,
                        nominal_dut.MASTER_BIT3, nominal_dut.MASTER_BIT4, nominal_dut.MASTER_BIT5);
    endfunction

    function automatic real nominal_copy_units(input logic [5:0] bits);
        return weighted(bits, nominal_dut.COPY_FIXED, nominal_dut.COPY_BIT0, nominal_dut.COPY_BIT1, nominal_dut.COPY_BIT2,
                        nominal_dut.COPY_BIT3, nominal_dut.COPY_BIT4, nominal_dut.COPY_BIT5);
    endfunction

    // at 27 C the unit ratio has no temperature term
    function automatic real ideal_master_ua(input logic [5:0] bits);
        return ideal_icore * ideal_dut.TURN_RATIO / ideal_dut.DIODE_UNITS * ideal_master_units(bits);
    endfunction

    function automatic real nominal_master_ua(input logic [5:0] bits);
        return nominal_icore * nominal_dut.TURN_RATIO / nominal_dut.DIODE_UNITS * nominal_master_units(bits);
    endfunction

    // copy current and the comparator's trip of the nominal instance
    function automatic real nominal_copy_ua(input logic [5:0] bits);
        return nominal_icore * nominal_dut.TURN_RATIO / nominal_dut.DIODE_UNITS * nominal_copy_units(bits);
    endfunction

    function automatic real nominal_trip_ua();
        return (ITEST_UA - 1.0e6 * nominal_dut.V_PIN / nominal_dut.R_TESTER_OHM) * (1.0 + nominal_dut.CMP_OFFSET);
    endfunction

    // untrimmed currents
    real ideal_base_ua, nominal_base_ua;
    real ideal_untrimmed_ua, nominal_untrimmed_ua;

    task automatic set_untrimmed(input real untrimmed_ua);
        ideal_dut.spread = untrimmed_ua / ideal_base_ua;
        nominal_dut.spread = untrimmed_ua / nominal_base_ua;
        trim = 6'd25;
        #1;
        ideal_untrimmed_ua = ideal_imaster;
        nominal_untrimmed_ua = nominal_imaster;
    endtask

    // nearest code of the ideal instance, and how far its choice is from a tie
    logic [5:0] expected_code;
    real        tie_margin_ua;

    task automatic find_nearest();
        real best, second, distance;
        best = 1.0e9;
        second = 1.0e9;
        for (int value = 0; value < 64; value++) begin
            distance = magnitude(ideal_untrimmed_ua * ideal_master_units(value) / ideal_master_units(6'd25) - ITEST_UA);
            if (distance < best) begin
                second = best;
                best = distance;
                expected_code = value;
            end else if (distance < second) begin
                second = distance;
            end
        end
        tie_margin_ua = second - best;
    endtask

    // search results, both instances
    int         ideal_done_edge, nominal_done_edge;
    logic [5:0] ideal_found, nominal_found;
    real        ideal_found_ua, nominal_found_ua;
    bit         watch = 1'b0;
    int         ideal_moves, nominal_moves;

    always @(ideal_code) if (watch) ideal_moves++;
    always @(nominal_code) if (watch) nominal_moves++;

    function automatic string done_timing(input int done_edge);
        if (done_edge < 0)
            return $sformatf("DONE still low after edge %0d", DONE_EDGE);
        if (done_edge == 0)
            return "DONE already high as the search began";
        return $sformatf("DONE rose on edge %0d, not %0d", done_edge, DONE_EDGE);
    endfunction

    // counts edges from a SEARCH rise or a reset release with SEARCH high
    task automatic await_done(input string name);
        real held_itest_ua;
        ideal_done_edge = ideal_done ? 0 : -1;
        nominal_done_edge = nominal_done ? 0 : -1;
        for (int count = 1; count <= DONE_EDGE; count++) begin
            @(posedge tclk);
            #1;
            if (ideal_done && ideal_done_edge < 0)
                ideal_done_edge = count;
            if (nominal_done && nominal_done_edge < 0)
                nominal_done_edge = count;
        end
        ideal_found = ideal_code;
        nominal_found = nominal_code;
        ideal_found_ua = ideal_imaster;
        nominal_found_ua = nominal_imaster;
        check(ideal_done_edge == DONE_EDGE, $sformatf("%s, ideal model: %s", name, done_timing(ideal_done_edge)));
        check(nominal_done_edge == DONE_EDGE, $sformatf("%s, nominal model: %s", name, done_timing(nominal_done_edge)));
        check(!$isunknown(ideal_found) && !$isunknown(nominal_found),
              $sformatf("%s: CODE not defined at DONE (ideal %b, nominal %b)", name, ideal_found, nominal_found));

        // cmp is driven both ways while DONE is high, and CODE must not follow
        held_itest_ua = itest_ua;
        ideal_moves = 0;
        nominal_moves = 0;
        watch = 1'b1;
        for (int count = 1; count <= HOLD_EDGES; count++) begin
            itest_ua = count % 2 ? 0.0 : 2.0 * ITEST_UA;
            @(posedge tclk);
            #1;
        end
        watch = 1'b0;
        itest_ua = held_itest_ua;
        #1;
        check(ideal_moves == 0 && ideal_code === ideal_found && ideal_done === 1'b1,
              $sformatf("%s, ideal model: CODE moved %0d times or DONE fell after DONE", name, ideal_moves));
        check(nominal_moves == 0 && nominal_code === nominal_found && nominal_done === 1'b1,
              $sformatf("%s, nominal model: CODE moved %0d times or DONE fell after DONE", name, nominal_moves));
    endtask

    task automatic run_search(input string name);
        @(negedge tclk);
        search = 1'b1;
        #1;
        await_done(name);
    endtask

    // DONE falls with SEARCH, before any clock edge, and stays low
    task automatic end_search(input string name);
        @(negedge tclk);
        search = 1'b0;
        #1;
        check(ideal_dut.code_sel === trim && nominal_dut.code_sel === trim,
              $sformatf("%s: mirror code %b and %b, not TRIM %b, once SEARCH fell", name, ideal_dut.code_sel,
                        nominal_dut.code_sel, trim));
        check(ideal_done === 1'b0 && nominal_done === 1'b0, $sformatf("%s: DONE still high once SEARCH fell", name));
        @(posedge tclk);
        #1;
        check(ideal_done === 1'b0 && nominal_done === 1'b0,
              $sformatf("%s: DONE still high on the first edge after SEARCH fell", name));
    endtask

    // sweep of the untrimmed current
    task automatic sweep_point(input real untrimmed_ua);
        string name;
        real trip_ua;
        bit below, above;
        name = $sformatf("untrimmed %.4f uA", untrimmed_ua);
        set_untrimmed(untrimmed_ua);
        find_nearest();
        check(tie_margin_ua > 1.0e-6 * ITEST_UA, $sformatf("%s: sweep point on a midpoint between two codes", name));
        run_search(name);
        check(ideal_found === expected_code,
              $sformatf("%s, ideal model: search ended on code %0d, nearest is %0d", name, ideal_found, expected_code));
        end_search(name);

        // with uneven weights the nearest code is the one whose copy sits just below the trip
        trip_ua = nominal_trip_ua();
        below = nominal_found == 6'd0 || nominal_copy_ua(nominal_found) < trip_ua;
        above = nominal_found == 6'd63 || nominal_copy_ua(nominal_found + 6'd1) >= trip_ua;
        check(below && above,
              $sformatf("%s, nominal model: code %0d, copy %.6f uA and %.6f uA at the next code, trip at %.6f uA",
                        name, nominal_found, nominal_copy_ua(nominal_found), nominal_copy_ua(nominal_found + 6'd1), trip_ua));
    endtask

    task automatic check_codes(input string name, input logic [5:0] expected);
        check(ideal_found === expected, $sformatf("%s, ideal model: code %0d, not %0d", name, ideal_found, expected));
        check(nominal_found === expected, $sformatf("%s, nominal model: code %0d, not %0d", name, nominal_found, expected));
    endtask

    task automatic check_cleared(input string name);
        check(ideal_code === 6'd0 && ideal_done === 1'b0 && nominal_code === 6'd0 && nominal_done === 1'b0,
              $sformatf("%s: CODE %b and %b, DONE %b and %b, not all 0", name, ideal_code, nominal_code, ideal_done,
                        nominal_done));
    endtask

    int before_edges;

    initial begin
        // X to 0 at time 0 is the edge the asynchronous reset acts on
        rst_n = 1'b0;
        #(PERIOD_NS / 4);
        rst_n = 1'b1;
        ideal_base_ua = ideal_imaster;
        nominal_base_ua = nominal_imaster;
        check(ideal_base_ua > 0.0 && nominal_base_ua > 0.0,
              $sformatf("untrimmed current at spread 1 not positive (%f and %f uA)", ideal_base_ua, nominal_base_ua));

        for (int point = 0; point < SWEEP_POINTS; point++)
            sweep_point(SWEEP_LOW_UA + SWEEP_STEP_UA * point);

        // no tester current: the copy is never below a pin current of 0, so every trial bit is cleared
        set_untrimmed(1.0);
        itest_ua = 0.0;
        run_search("ITEST absent");
        check_codes("ITEST absent", 6'd0);
        end_search("ITEST absent");
        itest_ua = ITEST_UA;

        // cmp stuck at 0 clears every trial bit, stuck at 1 keeps every one
        force ideal_dut.cmp = 1'b0;
        force nominal_dut.cmp = 1'b0;
        run_search("cmp stuck at 0");
        check_codes("cmp stuck at 0", 6'd0);
        end_search("cmp stuck at 0");
        force ideal_dut.cmp = 1'b1;
        force nominal_dut.cmp = 1'b1;
        run_search("cmp stuck at 1");
        check_codes("cmp stuck at 1", 6'd63);
        end_search("cmp stuck at 1");
        release ideal_dut.cmp;
        release nominal_dut.cmp;

        // SEARCH dropped after the third decision
        set_untrimmed(0.93);
        find_nearest();
        trim = 6'd9;
        @(negedge tclk);
        search = 1'b1;
        repeat (5) @(posedge tclk);
        @(negedge tclk);
        search = 1'b0;
        #1;
        check(ideal_dut.code_sel === 6'd9 && nominal_dut.code_sel === 6'd9,
              $sformatf("SEARCH dropped: mirror code %b and %b, not TRIM 9", ideal_dut.code_sel, nominal_dut.code_sel));
        check(near(ideal_imaster, ideal_master_ua(6'd9)) && near(nominal_imaster, nominal_master_ua(6'd9)),
              $sformatf("SEARCH dropped: master %f and %f uA, not the master at TRIM 9", ideal_imaster, nominal_imaster));
        repeat (3) begin
            check(ideal_done === 1'b0 && nominal_done === 1'b0, "SEARCH dropped: DONE high");
            @(posedge tclk);
            #1;
        end
        check(ideal_done === 1'b0 && nominal_done === 1'b0, "SEARCH dropped: DONE high");
        trim = 6'd25;
        run_search("search after SEARCH dropped");
        check(ideal_found === expected_code,
              $sformatf("search after SEARCH dropped: code %0d, nearest is %0d", ideal_found, expected_code));
        end_search("search after SEARCH dropped");

        // RST_N pulled a quarter period after the fourth edge, SEARCH held high through it
        set_untrimmed(1.07);
        find_nearest();
        @(negedge tclk);
        search = 1'b1;
        repeat (4) @(posedge tclk);
        #(PERIOD_NS / 4);
        before_edges = rising_edges;
        rst_n = 1'b0;
        #1;
        check(rising_edges == before_edges, "reset in a search: a clock edge passed");
        check_cleared("reset in a search, no clock edge");
        @(posedge tclk);
        #1;
        check_cleared("reset in a search, after an edge");
        @(negedge tclk);
        rst_n = 1'b1;
        #1;
        await_done("search after reset");
        check(ideal_found === expected_code,
              $sformatf("search after reset: code %0d, nearest is %0d", ideal_found, expected_code));

        // RST_N pulled with DONE high
        #(PERIOD_NS / 4);
        before_edges = rising_edges;
        rst_n = 1'b0;
        #1;
        check(rising_edges == before_edges, "reset after DONE: a clock edge passed");
        check_cleared("reset after DONE, no clock edge");
        @(negedge tclk);
        rst_n = 1'b1;
        #1;
        await_done("search after reset with DONE high");
        check(ideal_found === expected_code,
              $sformatf("search after reset with DONE high: code %0d, nearest is %0d", ideal_found, expected_code));
        end_search("search after reset with DONE high");

        // TRIM passed through while SEARCH is low, over several clock edges
        set_untrimmed(1.0);
        for (int value = 0; value < 64; value++) begin
            trim = value;
            #(PERIOD_NS / 8);
            check(ideal_dut.code_sel === trim && nominal_dut.code_sel === trim,
                  $sformatf("TRIM %0d: mirror code %b and %b", value, ideal_dut.code_sel, nominal_dut.code_sel));
            check(near(ideal_imaster, ideal_master_ua(trim)) && near(nominal_imaster, nominal_master_ua(trim)),
                  $sformatf("TRIM %0d: master %f and %f uA, not %f and %f uA", value, ideal_imaster, nominal_imaster,
                            ideal_master_ua(trim), nominal_master_ua(trim)));
            check(ideal_done === 1'b0 && nominal_done === 1'b0, $sformatf("TRIM %0d: DONE high with SEARCH low", value));
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
