// dipra_ctrl for ngspice's d_cosim, with one input and one output vector.
// vlnggen orders a module's ports its own way, so the wrapper packs them into
// two vectors whose bits ngspice lists most significant first.
module lock_ctrl #(
    parameter int RESET_CHANNEL = 0,
    parameter int RESET_CAL_DONE = 1,
    parameter int RESET_BAND_3000 = 0,
    parameter int RESET_BAND_3100 = 0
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

    // The step times keep the logic's own reset values.
    dipra_ctrl #(
        .RESET_CHANNEL(RESET_CHANNEL), .RESET_CAL_DONE(RESET_CAL_DONE),
        .RESET_BAND_3000(RESET_BAND_3000), .RESET_BAND_3100(RESET_BAND_3100)
    ) ctrl (
        .fb, .rst_n, .ref_clk, .refmiss, .spi_sclk, .spi_cs_n, .spi_mosi,
        .spi_miso, .en_cp, .hold, .n31, .band, .bw
    );

    // The bench reads the step times from this line of the ngspice log. They
    // are the step registers as the logic holds them when it starts the
    // schedule and turns the pump on.
    always @(posedge en_cp)
        $display("lock_ctrl step times %0d %0d %0d %0d %0d %0d %0d",
                 ctrl.step_time[0], ctrl.step_time[1], ctrl.step_time[2], ctrl.step_time[3],
                 ctrl.step_time[4], ctrl.step_time[5], ctrl.step_time[6]);

endmodule
