`timescale 1ns / 1ps

module trim_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       search,
    input  logic       cmp,
    input  logic [5:0] trim,
    output logic [5:0] code,
    output logic       done,
    output logic [5:0] code_sel
);

    // step 0 and 1 give the copy array and comparator two periods to settle,
    // steps 2 to 7 decide bits 5 to 0
    logic [2:0] step;
    logic [5:0] result;
    logic       finished;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step     <= 3'd0;
            result   <= 6'd0;
            finished <= 1'b0;
        end else if (!search) begin
            step <= 3'd0;
            finished <= 1'b0;
        end else if (!finished) begin
            step <= step + 3'd1;
            if (step == 3'd0)
                result <= 6'd0;
            else if (step == 3'd1)
                result <= 6'b100000;
            else begin
                // cmp is 1 while the copy is below the tester current, so the trial bit stays
                if (!cmp)
                    result[3'd7 - step] <= 1'b0;
                if (step != 3'd7)
                    result[3'd6 - step] <= 1'b1;
                else
                    finished <= 1'b1;
            end
        end
    end

    // DONE falls with SEARCH; the sequence itself clears on the next TCLK edge
    assign done     = finished & search;
    assign code     = result;
    assign code_sel = search ? result : trim;

endmodule
