`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real HALF_PERIOD_NS = 10000.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       search = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] trim = 6'd0;
    wire  [5:0] code;
    wire        done;
    wire  [5:0] code_sel;

    trim_logic dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .search  (search),
        .cmp     (cmp),
        .trim    (trim),
        .code    (code),
        .done    (done),
        .code_sel(code_sel)
    );

    int reset_checks = 0;
    int reset_unknowns = 0;

    // every output bit, X or Z
    task automatic sample(input string where);
        logic [12:0] outputs;
        int unknown;
        outputs = {code, done, code_sel};
        unknown = 0;
        for (int bit_index = 0; bit_index < 13; bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknown++;
        reset_checks++;
        reset_unknowns += unknown;
        if (unknown > 0)
            $display("unknown output bits: %0d %s, search %b cmp %b trim %b, code %b done %b code_sel %b", unknown,
                     where, search, cmp, trim, code, done, code_sel);
    endtask

    task automatic set_inputs(input logic search_level, input logic cmp_level, input logic [5:0] trim_value);
        search = search_level;
        cmp = cmp_level;
        trim = trim_value;
    endtask

    task automatic cycle(input string where);
        #(HALF_PERIOD_NS);
        clk = 1'b1;
        #1;
        sample($sformatf("%s, after a rising edge", where));
        #(HALF_PERIOD_NS - 1);
        clk = 1'b0;
        #1;
        sample($sformatf("%s, after a falling edge", where));
    endtask

    logic [5:0] trim_values [4] = '{6'd0, 6'd21, 6'd42, 6'd63};

    initial begin
        // the registers start unknown, and the X to 0 step of RST_N at time 0 is the reset edge
        rst_n = 1'b0;

        // reset asserted, no clock edge yet
        #1;
        sample("reset from time 0");
        for (int level = 0; level < 2; level++)
            for (int cmp_level = 0; cmp_level < 2; cmp_level++)
                foreach (trim_values[index]) begin
                    set_inputs(level, cmp_level, trim_values[index]);
                    #100;
                    sample("reset, no clock edge");
                end

        // clock edges under reset, inputs changed between edges
        for (int count = 0; count < 8; count++) begin
            set_inputs(count % 2, count % 3 == 0, trim_values[count % 4]);
            cycle("reset held");
        end

        // release between edges with SEARCH high, then a whole search and SEARCH low again
        set_inputs(1'b1, 1'b1, 6'd42);
        #(HALF_PERIOD_NS / 2);
        rst_n = 1'b1;
        #1;
        sample("reset released");
        for (int count = 0; count < 10; count++) begin
            cmp = count % 2;
            cycle("search after release");
        end
        for (int count = 0; count < 3; count++) begin
            set_inputs(1'b0, count % 2, trim_values[count]);
            cycle("SEARCH low after release");
        end

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("reset_checks = %0d", reset_checks);
        $finish;
    end

endmodule
