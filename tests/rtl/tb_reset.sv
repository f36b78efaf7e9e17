// Reset test of dipra_ctrl with its product defaults
`timescale 1ps / 1ps

module tb_reset;

    logic fb = 1'b0;
    logic rst_n = 1'b0;
    logic ref_clk = 1'b0;
    logic refmiss = 1'b0;
    logic spi_sclk = 1'b0;
    logic spi_cs_n = 1'b1;
    logic spi_mosi = 1'b0;
    wire spi_miso, en_cp, hold, n31;
    wire [3:0] band;
    wire [6:1] bw;

    dipra_ctrl dut (
        .fb, .rst_n, .ref_clk, .refmiss, .spi_sclk, .spi_cs_n, .spi_mosi,
        .spi_miso, .en_cp, .hold, .n31, .band, .bw
    );

    always #5000 fb = !fb;

    initial begin
        #1700;
        forever #5000 ref_clk = !ref_clk;
    end

    // every output bit that is X or Z at any edge from the third to the
    // twentieth fb cycle after the release
    logic [13:0] unknown = '0;
    logic [13:0] outputs;

    assign outputs = {spi_miso, en_cp, hold, n31, band, bw};

    initial begin
        int count;
        #200000;
        @(negedge fb);
        rst_n = 1'b1;
        repeat (3) @(posedge fb);
        repeat (36) begin
            @(fb);
            #1000;
            for (int i = 0; i < 14; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;
        end
        count = 0;
        for (int i = 0; i < 14; i++)
            count += unknown[i];
        $display("reset_unknown = %0d", count);
        $finish;
    end

endmodule
