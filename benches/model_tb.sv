`timescale 1ns / 1ps

module model_tb;

    real        temp_c = 27.0;
    real        itest_ua = 0.0;
    logic       tclk = 1'b0;
    logic       rst_n = 1'b0;
    logic       search = 1'b0;
    logic [5:0] trim = 6'd0;
    logic [5:0] code;
    logic       done;
    logic       cmp;
    real        icore_ua, imaster_ua, icopy_ua, iout_cc_ua, iout_ota_ua, iout_fb_ua;

    revtrim_model #(
`include "model_parameters.svh"
    ) dut (
        .temp_c     (temp_c),
        .itest_ua   (itest_ua),
        .tclk       (tclk),
        .rst_n      (rst_n),
        .search     (search),
        .trim       (trim),
        .dac_cc     (6'd10),
        .dac_ota    (6'd20),
        .dac_fb     (6'd5),
        .code       (code),
        .done       (done),
        .cmp        (cmp),
        .icore_ua   (icore_ua),
        .imaster_ua (imaster_ua),
        .icopy_ua   (icopy_ua),
        .iout_cc_ua (iout_cc_ua),
        .iout_ota_ua(iout_ota_ua),
        .iout_fb_ua (iout_fb_ua)
    );

    always #10000 tclk = ~tclk;

    // tester sequence at 27 C, then the code held over temperature
    initial begin
        trim = 6'd25;
        #1000 $display("model_untrimmed %.9f", imaster_ua);
        #19000 rst_n = 1'b1;
        #10000 itest_ua = 1.0;
        #41000 search = 1'b1;
        repeat (9) @(posedge tclk);
        #1000;
        if (done !== 1'b1 || $isunknown(code))
            $fatal(1, "search did not end: done %b code %b", done, code);
        trim = code;
        search = 1'b0;
        itest_ua = 0.0;
        #1000 $display("model_code %0d", trim);
        $display("model_trimmed %.9f", imaster_ua);
        for (int step = 0; step <= 7; step++) begin
            temp_c = 10.0 * step;
            #1000 $display("model_point %0d %.9f", 10 * step, imaster_ua);
        end
        $finish;
    end

endmodule
