// dipra_ctrl for ngspice's d_cosim, with one input and one output vector.
// vlnggen orders a module's ports its own way, so the wrapper packs them into
// two vectors whose bits ngspice lists most significant first.
module lock_ctrl #(
    parameter int RESET_CHANNEL = 0,
    parameter int RESET_CAL_DONE = 1,
    parameter int RESET_BAND_3000 = 0,
    parameter int RESET_BAND_3100 = 0,
    parameter int RESET_T0 = 20,
    parameter int RESET_T1 = 20,
    parameter int RESET_T2 = 20,
    parameter int RESET_T3 = 20,
    parameter int RESET_T4 = 20,
    parameter int RESET_T5 = 20,
    parameter int RESET_T6 = 20
) (
    input  logic [6:0]  pins_in,
    output logic [13:0] pins_out
);

    logic fb, rst_n, ref_clk, refmiss, spi_sclk, spi_cs_n, spi_mosi;
    logic spi_miso, en_cp, hold, n31;
    logic [3:0] band;
    logic [6:1] bw;

    assign {fb, rst_n, ref_clk, refmiss, spi_sclk, spi_cs_n, spi_mosi} = pins_in;
    assign pins_out = {spi_miso, en_cp, hold, n31, band, bw};

    dipra_ctrl #(
        .RESET_CHANNEL(RESET_CHANNEL), .RESET_CAL_DONE(RESET_CAL_DONE),
        .RESET_BAND_3000(RESET_BAND_3000), .RESET_BAND_3100(RESET_BAND_3100),
        .RESET_T0(RESET_T0), .RESET_T1(RESET_T1), .RESET_T2(RESET_T2), .RESET_T3(RESET_T3),
        .RESET_T4(RESET_T4), .RESET_T5(RESET_T5), .RESET_T6(RESET_T6)
    ) ctrl (
        .fb, .rst_n, .ref_clk, .refmiss, .spi_sclk, .spi_cs_n, .spi_mosi,
        .spi_miso, .en_cp, .hold, .n31, .band, .bw
    );

endmodule
