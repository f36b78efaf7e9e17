// Register file in the fb domain. It takes each finished SPI frame through the
// toggle handshake, writes or counts it as bad, and serves reads to the SPI
// side. The band codes and cal_done are also written by the band search.
module dipra_regs #(
    parameter int RESET_CHANNEL = 0,
    parameter int RESET_ONE_STEP = 0,
    parameter int RESET_CAL_DONE = 0,
    parameter int RESET_BAND_3000 = 0,
    parameter int RESET_BAND_3100 = 0,
    parameter int RESET_LOCK_WINDOW = 128,
    parameter int RESET_LOCK_TOLERANCE = 2,
    parameter int RESET_LOSS_WINDOW = 16,
    parameter int RESET_T0 = 40,
    parameter int RESET_T1 = 40,
    parameter int RESET_T2 = 40,
    parameter int RESET_T3 = 40,
    parameter int RESET_T4 = 40,
    parameter int RESET_T5 = 40,
    parameter int RESET_T6 = 40
) (
    input  logic             clk,
    input  logic             rst_n,

    // SPI side
    input  logic             frame_toggle,
    input  logic [15:0]      frame_word,
    input  logic             frame_ok,
    input  logic [6:0]       read_address,
    output logic [7:0]       read_data,

    // band search
    input  logic             search_store,
    input  logic             search_store_channel,
    input  logic [3:0]       search_store_band,
    input  logic             search_done,
    input  logic             search_fail,

    // status
    input  logic             locked,
    input  logic             loss_of_lock,
    input  logic             ref_lost,
    input  logic             calibrating,

    // fields
    output logic             channel,
    output logic             one_step,
    output logic             band_override,
    output logic             bw_override,
    output logic             cal_done,
    output logic [3:0]       band_3000,
    output logic [3:0]       band_3100,
    output logic [3:0]       band_manual,
    output logic [6:1]       bw_manual,
    output logic [7:0]       lock_window,
    output logic [7:0]       lock_tolerance,
    output logic [7:0]       loss_window,
    output logic [6:0][11:0] step_time,

    // requests, one cycle long
    output logic             hop_request,
    output logic             calibrate_request,
    output logic             clear_loss
);

    localparam logic [6:0] CHANNEL = 7'h00;
    localparam logic [6:0] CONTROL = 7'h01;
    localparam logic [6:0] COMMAND = 7'h02;
    localparam logic [6:0] STATUS = 7'h03;
    localparam logic [6:0] BAD_FRAMES = 7'h04;
    localparam logic [6:0] CALIBRATION = 7'h05;
    localparam logic [6:0] BAND_3000 = 7'h06;
    localparam logic [6:0] BAND_3100 = 7'h07;
    localparam logic [6:0] BAND_MANUAL = 7'h08;
    localparam logic [6:0] BW_MANUAL = 7'h09;
    localparam logic [6:0] LOCK_WINDOW = 7'h0a;
    localparam logic [6:0] LOCK_TOLERANCE = 7'h0b;
    localparam logic [6:0] LOSS_WINDOW = 7'h0c;
    localparam logic [6:0] STEP_TIME = 7'h10;

    // handshake
    logic frame_seen, frame_last, frame_new;

    dipra_sync frame_sync (.clk, .rst_n, .d(frame_toggle), .q(frame_seen));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            frame_last <= 1'b0;
        else
            frame_last <= frame_seen;

    assign frame_new = frame_seen ^ frame_last;

    // frame decode
    logic write;
    logic [6:0] address;
    logic [7:0] data;
    logic is_step_time;
    logic [2:0] step_index;
    logic writable, readable, good;

    assign write = frame_word[15];
    assign address = frame_word[14:8];
    assign data = frame_word[7:0];
    assign is_step_time = address >= STEP_TIME && address < STEP_TIME + 7'd14;
    assign step_index = 3'((address - STEP_TIME) >> 1);

    always_comb begin
        writable = is_step_time;
        case (address)
            CHANNEL, CONTROL, COMMAND, CALIBRATION, BAND_3000, BAND_3100,
            BAND_MANUAL, BW_MANUAL, LOCK_WINDOW, LOCK_TOLERANCE, LOSS_WINDOW:
                writable = 1'b1;
            default: ;
        endcase
        readable = writable || address == STATUS || address == BAD_FRAMES;
    end

    assign good = frame_ok && (write ? writable : readable);

    logic [11:0] step_current, step_written;

    assign step_current = step_time[step_index];
    assign step_written = address[0] ? {data[3:0], step_current[7:0]}
                                     : {step_current[11:8], data};

    // register writes
    logic [7:0] bad_frames;
    logic cal_fail;
    logic [6:0][11:0] step_reset;

    assign step_reset = {12'(RESET_T6), 12'(RESET_T5), 12'(RESET_T4), 12'(RESET_T3),
                         12'(RESET_T2), 12'(RESET_T1), 12'(RESET_T0)};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            channel <= 1'(RESET_CHANNEL);
            one_step <= 1'(RESET_ONE_STEP);
            band_override <= 1'b0;
            bw_override <= 1'b0;
            cal_done <= 1'(RESET_CAL_DONE);
            cal_fail <= 1'b0;
            band_3000 <= 4'(RESET_BAND_3000);
            band_3100 <= 4'(RESET_BAND_3100);
            band_manual <= '0;
            bw_manual <= '0;
            lock_window <= 8'(RESET_LOCK_WINDOW);
            lock_tolerance <= 8'(RESET_LOCK_TOLERANCE);
            loss_window <= 8'(RESET_LOSS_WINDOW);
            step_time <= step_reset;
            bad_frames <= '0;
            hop_request <= 1'b0;
            calibrate_request <= 1'b0;
            clear_loss <= 1'b0;
        end else begin
            hop_request <= 1'b0;
            calibrate_request <= 1'b0;
            clear_loss <= 1'b0;

            // search results
            if (search_store) begin
                if (search_store_channel)
                    band_3100 <= search_store_band;
                else
                    band_3000 <= search_store_band;
            end
            if (search_done) begin
                cal_done <= !search_fail;
                cal_fail <= search_fail;
            end

            // SPI frames
            if (frame_new && !good && bad_frames != 8'hff)
                bad_frames <= bad_frames + 8'd1;

            if (frame_new && good && write) begin
                if (is_step_time)
                    step_time[step_index] <= step_written;
                case (address)
                    CHANNEL: begin
                        channel <= data[0];
                        hop_request <= 1'b1;
                    end
                    CONTROL: begin
                        one_step <= data[0];
                        band_override <= data[1];
                        bw_override <= data[2];
                    end
                    COMMAND: begin
                        calibrate_request <= data[0];
                        clear_loss <= data[1];
                        if (data[2])
                            bad_frames <= '0;
                    end
                    CALIBRATION: cal_done <= data[0];
                    BAND_3000: band_3000 <= data[3:0];
                    BAND_3100: band_3100 <= data[3:0];
                    BAND_MANUAL: band_manual <= data[3:0];
                    BW_MANUAL: bw_manual <= data[5:0];
                    LOCK_WINDOW: lock_window <= data;
                    LOCK_TOLERANCE: lock_tolerance <= data;
                    LOSS_WINDOW: loss_window <= data;
                    default: ;
                endcase
            end
        end

    // reads
    logic [2:0] read_step_index;
    logic [11:0] read_step;
    logic [7:0] read_step_byte;
    logic read_is_step_time;

    assign read_step_index = 3'((read_address - STEP_TIME) >> 1);
    assign read_step = step_time[read_step_index];
    assign read_step_byte = read_address[0] ? {4'b0000, read_step[11:8]} : read_step[7:0];
    assign read_is_step_time = read_address >= STEP_TIME && read_address < STEP_TIME + 7'd14;

    always_comb begin
        read_data = '0;
        if (read_is_step_time)
            read_data = read_step_byte;
        case (read_address)
            CHANNEL: read_data = {7'b0, channel};
            CONTROL: read_data = {5'b0, bw_override, band_override, one_step};
            STATUS: read_data = {2'b0, calibrating, cal_fail, cal_done, ref_lost,
                                 loss_of_lock, locked};
            BAD_FRAMES: read_data = bad_frames;
            CALIBRATION: read_data = {7'b0, cal_done};
            BAND_3000: read_data = {4'b0, band_3000};
            BAND_3100: read_data = {4'b0, band_3100};
            BAND_MANUAL: read_data = {4'b0, band_manual};
            BW_MANUAL: read_data = {2'b0, bw_manual};
            LOCK_WINDOW: read_data = lock_window;
            LOCK_TOLERANCE: read_data = lock_tolerance;
            LOSS_WINDOW: read_data = loss_window;
            default: ;
        endcase
    end

endmodule
