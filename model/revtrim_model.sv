`timescale 1ns / 1ps

module revtrim_model #(
    // defaults are the model bench's fit at tt, on the extracted core and the other blocks as schematics

    // core, from block runs at 0, 27 and 70 C
    parameter real VG = 1.10026,
    parameter real VBE_REF = 0.645549,
    parameter real ETA_LESS_ONE = 5.13873,
    parameter real VOS = 0.0006948,
    parameter real R_UNIT_OHM = 99960.1,
    parameter real R_TC1 = 0.000503838,
    parameter real R_TC2 = 1.21337e-06,
    parameter real R1_UNITS = 2.0,
    parameter real R2_UNITS = 30.0,
    parameter real CORE_GAIN = 1.0,
    parameter real CORE_TC1 = 1.97479e-05,
    parameter real CORE_TC2 = 4.94263e-08,

    // trim mirror, in units of the 140-unit diode
    parameter real TURN_RATIO = 2.0,
    parameter real DIODE_UNITS = 140.0,
    parameter real RATIO_TC1 = 1.5404e-06,
    parameter real RATIO_TC2 = 3.97589e-08,
    parameter real MASTER_FIXED = 115.264,
    parameter real MASTER_BIT0 = 1.01532,
    parameter real MASTER_BIT1 = 2.02778,
    parameter real MASTER_BIT2 = 4.04407,
    parameter real MASTER_BIT3 = 8.06346,
    parameter real MASTER_BIT4 = 16.0711,
    parameter real MASTER_BIT5 = 32.1004,
    parameter real COPY_FIXED = 114.377,
    parameter real COPY_BIT0 = 1.01518,
    parameter real COPY_BIT1 = 2.02778,
    parameter real COPY_BIT2 = 4.04393,
    parameter real COPY_BIT3 = 8.06288,
    parameter real COPY_BIT4 = 16.0697,
    parameter real COPY_BIT5 = 32.0977,

    // comparator and the tester's source
    parameter real CMP_OFFSET = -0.000169983,
    parameter real V_PIN = 0.178032,
    parameter real R_TESTER_OHM = 1e8,

    // bias DACs, in 100 nA units of a tenth of the master current
    parameter real DAC_BIT0 = 1.00055,
    parameter real DAC_BIT1 = 2.00098,
    parameter real DAC_BIT2 = 4.00152,
    parameter real DAC_BIT3 = 8.00175,
    parameter real DAC_BIT4 = 16.0,
    parameter real DAC_BIT5 = 31.9905
) (
    input  real        temp_c,
    input  real        itest_ua,
    input  logic       tclk,
    input  logic       rst_n,
    input  logic       search,
    input  logic [5:0] trim,
    input  logic [5:0] dac_cc,
    input  logic [5:0] dac_ota,
    input  logic [5:0] dac_fb,
    output logic [5:0] code,
    output logic       done,
    output logic       cmp,
    output real        icore_ua,
    output real        imaster_ua,
    output real        icopy_ua,
    output real        iout_cc_ua,
    output real        iout_ota_ua,
    output real        iout_fb_ua
);

    localparam real BOLTZMANN_Q = 8.617333e-5;
    localparam real T_REF = 300.15;

    // untrimmed current scale for process and mismatch spread, set by a testbench
    real spread = 1.0;

    logic [5:0] code_sel;

    trim_logic search_logic (
        .clk     (tclk),
        .rst_n   (rst_n),
        .search  (search),
        .cmp     (cmp),
        .trim    (trim),
        .code    (code),
        .done    (done),
        .code_sel(code_sel)
    );

    // Banba core: VBE / R2 + (VT ln 8 + VOS) / R1, copied out by the core mirror
    function automatic real kelvin(input real celsius);
        return celsius + 273.15;
    endfunction

    function automatic real thermal_voltage(input real celsius);
        return BOLTZMANN_Q * kelvin(celsius);
    endfunction

    function automatic real vbe(input real celsius);
        real ratio;
        ratio = kelvin(celsius) / T_REF;
        return VG - (VG - VBE_REF) * ratio - ETA_LESS_ONE * thermal_voltage(celsius) * $ln(ratio);
    endfunction

    // temperature factor about 27 C
    function automatic real drift(input real celsius, input real tc1, input real tc2);
        real delta;
        delta = celsius - 27.0;
        return 1.0 + tc1 * delta + tc2 * delta * delta;
    endfunction

    function automatic real r_unit(input real celsius);
        return R_UNIT_OHM * drift(celsius, R_TC1, R_TC2);
    endfunction

    function automatic real branch_ua(input real celsius);
        return 1.0e6 * (vbe(celsius) / (R2_UNITS * r_unit(celsius))
                        + (thermal_voltage(celsius) * $ln(8.0) + VOS) / (R1_UNITS * r_unit(celsius)));
    endfunction

    function automatic real core_gain(input real celsius);
        return CORE_GAIN * drift(celsius, CORE_TC1, CORE_TC2);
    endfunction

    // trim mirror: diode current times the units steered to each output
    function automatic real unit_ratio(input real celsius);
        return TURN_RATIO / DIODE_UNITS * drift(celsius, RATIO_TC1, RATIO_TC2);
    endfunction

    function automatic real weighted(input logic [5:0] bits, input real bit0, input real bit1, input real bit2,
                                     input real bit3, input real bit4, input real bit5);
        return bits[0] * bit0 + bits[1] * bit1 + bits[2] * bit2 + bits[3] * bit3 + bits[4] * bit4 + bits[5] * bit5;
    endfunction

    function automatic real master_units(input logic [5:0] bits);
        return MASTER_FIXED + weighted(bits, MASTER_BIT0, MASTER_BIT1, MASTER_BIT2, MASTER_BIT3, MASTER_BIT4, MASTER_BIT5);
    endfunction

    function automatic real copy_units(input logic [5:0] bits);
        return COPY_FIXED + weighted(bits, COPY_BIT0, COPY_BIT1, COPY_BIT2, COPY_BIT3, COPY_BIT4, COPY_BIT5);
    endfunction

    function automatic real dac_units(input logic [5:0] bits);
        return weighted(bits, DAC_BIT0, DAC_BIT1, DAC_BIT2, DAC_BIT3, DAC_BIT4, DAC_BIT5);
    endfunction

    // comparator: cmp is 1 while the copy is below what reaches the pin
    real ipin_ua;

    real unit_ua;

    always @* begin
        icore_ua = spread * core_gain(temp_c) * branch_ua(temp_c);
        unit_ua = icore_ua * unit_ratio(temp_c);
        imaster_ua = unit_ua * master_units(code_sel);
        icopy_ua = search ? unit_ua * copy_units(code_sel) : 0.0;
        ipin_ua = itest_ua > 0.0 ? itest_ua - 1.0e6 * V_PIN / R_TESTER_OHM : 0.0;
        cmp = search && icopy_ua < ipin_ua * (1.0 + CMP_OFFSET);
        iout_cc_ua = imaster_ua / 10.0 * dac_units(dac_cc);
        iout_ota_ua = imaster_ua / 10.0 * dac_units(dac_ota);
        iout_fb_ua = imaster_ua / 10.0 * dac_units(dac_fb);
    end

endmodule
