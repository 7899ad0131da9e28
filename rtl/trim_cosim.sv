`timescale 1ns / 1ps

// one input and one output vector for the d_cosim instance
module trim_cosim (
    input  wire [9:0]  pins_in,
    output wire [12:0] pins_out
);

    wire [5:0] code;
    wire       done;
    wire [5:0] code_sel;

    trim_logic logic_core (
        .clk     (pins_in[9]),
        .rst_n   (pins_in[8]),
        .search  (pins_in[7]),
        .cmp     (pins_in[6]),
        .trim    (pins_in[5:0]),
        .code    (code),
        .done    (done),
        .code_sel(code_sel)
    );

    assign pins_out = {code, done, code_sel};

endmodule
