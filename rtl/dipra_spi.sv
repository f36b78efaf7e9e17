// SPI slave, mode 0, 16-bit frames. The falling edge of cs_n flips a start
// toggle that the first sclk edge of the frame sees, and the rising edge of
// cs_n captures the word and its length check and flips frame_toggle for the
// fb domain. The data bits of every frame return the addressed register.
module dipra_spi (
    input  logic        rst_n,
    input  logic        spi_sclk,
    input  logic        spi_cs_n,
    input  logic        spi_mosi,
    output logic        spi_miso,
    output logic [6:0]  read_address,
    input  logic [7:0]  read_data,
    output logic        frame_toggle,
    output logic [15:0] frame_word,
    output logic        frame_ok
);

    // frame start
    // start_seen follows start_toggle on sclk. cs_n falls at least half an sclk
    // period before the first rising edge, which is the time this path gets.
    logic start_toggle, start_seen, new_frame;

    always_ff @(negedge spi_cs_n or negedge rst_n)
        if (!rst_n)
            start_toggle <= 1'b0;
        else
            start_toggle <= !start_toggle;

    assign new_frame = start_toggle != start_seen;

    // input shift and bit count, 17 marks a long frame
    logic [15:0] shift;
    logic [4:0] bits;

    always_ff @(posedge spi_sclk or negedge rst_n)
        if (!rst_n) begin
            start_seen <= 1'b0;
            shift <= '0;
            bits <= '0;
        end else begin
            start_seen <= start_toggle;
            shift <= {shift[14:0], spi_mosi};
            if (new_frame)
                bits <= 5'd1;
            else if (bits != 5'd17)
                bits <= bits + 5'd1;
        end

    assign read_address = shift[6:0];

    // read data, loaded after the address and shifted out on falling edges
    logic [7:0] out_shift;

    always_ff @(negedge spi_sclk or negedge rst_n)
        if (!rst_n)
            out_shift <= '0;
        else if (bits == 5'd8)
            out_shift <= read_data;
        else if (bits < 5'd8)
            out_shift <= '0;
        else
            out_shift <= {out_shift[6:0], 1'b0};

    assign spi_miso = !spi_cs_n && out_shift[7];

    // frame end
    // A frame without sclk edges leaves bits from the frame before, so the
    // length only counts when the first edge saw this frame's start.
    always_ff @(posedge spi_cs_n or negedge rst_n)
        if (!rst_n) begin
            frame_toggle <= 1'b0;
            frame_word <= '0;
            frame_ok <= 1'b0;
        end else begin
            frame_toggle <= !frame_toggle;
            frame_word <= shift;
            frame_ok <= bits == 5'd16 && !new_frame;
        end

endmodule
