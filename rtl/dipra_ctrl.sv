// PLL control logic, clocked by fb. After reset it searches a band for each
// channel with the pump off and vtune held at vmid, unless cal_done is preset,
// then opens the hold in the wide state and steps the bandwidth down. A write
// of the channel register hops with the stored band, and a lost reference
// parks the pump until the reference returns.
module dipra_ctrl #(
    parameter int RESET_CHANNEL = 0,
    parameter int RESET_ONE_STEP = 0,
    parameter int RESET_CAL_DONE = 0,
    parameter int RESET_BAND_3000 = 0,
    parameter int RESET_BAND_3100 = 0,
    parameter int RESET_LOCK_WINDOW = 128,
    parameter int RESET_LOCK_TOLERANCE = 2,
    parameter int RESET_LOSS_WINDOW = 16,
    parameter int RESET_T0 = 56,
    parameter int RESET_T1 = 15,
    parameter int RESET_T2 = 65,
    parameter int RESET_T3 = 1,
    parameter int RESET_T4 = 15,
    parameter int RESET_T5 = 18,
    parameter int RESET_T6 = 19
) (
    input  logic       fb,
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic       refmiss,
    input  logic       spi_sclk,
    input  logic       spi_cs_n,
    input  logic       spi_mosi,
    output logic       spi_miso,
    output logic       en_cp,
    output logic       hold,
    output logic       n31,
    output logic [3:0] band,
    output logic [6:1] bw
);

    // reset release on fb
    logic [1:0] reset_pipe;
    logic logic_rst_n;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};

    assign logic_rst_n = reset_pipe[1];

    // reference monitor
    logic [7:0] loss_window;
    logic toggle_rise, paused, ref_lost, slip;

    dipra_refmon refmon (
        .fb, .rst_n(logic_rst_n), .ref_clk, .refmiss, .loss_window,
        .toggle_rise, .paused, .ref_lost, .slip
    );

    // registers
    logic [6:0] read_address;
    logic [7:0] read_data;
    logic frame_toggle, frame_ok;
    logic [15:0] frame_word;

    dipra_spi spi (
        .rst_n(logic_rst_n), .spi_sclk, .spi_cs_n, .spi_mosi, .spi_miso,
        .read_address, .read_data, .frame_toggle, .frame_word, .frame_ok
    );

    logic search_store, search_store_channel, search_done, search_fail, search_busy;
    logic [3:0] search_store_band;
    logic locked, loss_of_lock;
    logic channel, one_step, band_override, bw_override, cal_done;
    logic [3:0] band_3000, band_3100, band_manual;
    logic [6:1] bw_manual;
    logic [7:0] lock_window, lock_tolerance;
    logic [6:0][11:0] step_time;
    logic hop_request, calibrate_request, clear_loss;

    dipra_regs #(
        .RESET_CHANNEL(RESET_CHANNEL), .RESET_ONE_STEP(RESET_ONE_STEP),
        .RESET_CAL_DONE(RESET_CAL_DONE), .RESET_BAND_3000(RESET_BAND_3000),
        .RESET_BAND_3100(RESET_BAND_3100), .RESET_LOCK_WINDOW(RESET_LOCK_WINDOW),
        .RESET_LOCK_TOLERANCE(RESET_LOCK_TOLERANCE), .RESET_LOSS_WINDOW(RESET_LOSS_WINDOW),
        .RESET_T0(RESET_T0), .RESET_T1(RESET_T1), .RESET_T2(RESET_T2), .RESET_T3(RESET_T3),
        .RESET_T4(RESET_T4), .RESET_T5(RESET_T5), .RESET_T6(RESET_T6)
    ) regs (
        .clk(fb), .rst_n(logic_rst_n),
        .frame_toggle, .frame_word, .frame_ok, .read_address, .read_data,
        .search_store, .search_store_channel, .search_store_band, .search_done, .search_fail,
        .locked, .loss_of_lock, .ref_lost, .calibrating(search_busy),
        .channel, .one_step, .band_override, .bw_override, .cal_done,
        .band_3000, .band_3100, .band_manual, .bw_manual, .lock_window, .lock_tolerance,
        .loss_window, .step_time, .hop_request, .calibrate_request, .clear_loss
    );

    // sequencer
    typedef enum logic [2:0] {START, SEARCH, RUN, LOST, FAILED} state_t;

    state_t state;
    logic hop, search_start, search_abort;

    always_comb begin
        hop = 1'b0;
        search_start = 1'b0;
        search_abort = 1'b0;
        if (calibrate_request) begin
            search_start = 1'b1;
        end else if (hop_request && state != LOST) begin
            hop = 1'b1;
            search_abort = state == SEARCH;
        end else begin
            case (state)
                START:
                    if (cal_done)
                        hop = 1'b1;
                    else
                        search_start = 1'b1;
                SEARCH:
                    hop = search_done && !search_fail;
                LOST:
                    if (!ref_lost) begin
                        hop = cal_done;
                        search_start = !cal_done;
                    end
                default: ;
            endcase
        end
    end

    always_ff @(posedge fb or negedge logic_rst_n)
        if (!logic_rst_n)
            state <= START;
        else if (search_start)
            state <= SEARCH;
        else if (hop)
            state <= RUN;
        else if (state == SEARCH && search_done)
            state <= FAILED;
        else if (state == RUN && ref_lost)
            state <= LOST;

    // band search
    logic [3:0] band_try;
    logic n31_try;

    dipra_search search (
        .clk(fb), .rst_n(logic_rst_n), .start(search_start), .abort(search_abort),
        .toggle_rise, .paused, .band_try, .n31_try, .busy(search_busy),
        .store(search_store), .store_channel(search_store_channel),
        .store_band(search_store_band), .done(search_done), .fail(search_fail)
    );

    // lock detect
    dipra_lock lock (
        .clk(fb), .rst_n(logic_rst_n), .enable(state == RUN), .restart(hop),
        .toggle_rise, .slip, .clear_loss, .window(lock_window), .tolerance(lock_tolerance),
        .locked, .loss_of_lock
    );

    // bandwidth steps
    logic [2:0] level;

    dipra_steps steps (
        .clk(fb), .rst_n(logic_rst_n), .start(hop || search_start), .run(state == RUN),
        .one_step, .step_time, .level
    );

    // n31 and band, on the rising edge
    logic [3:0] band_stored;

    assign band_stored = channel ? band_3100 : band_3000;

    always_ff @(posedge fb or negedge logic_rst_n)
        if (!logic_rst_n) begin
            n31 <= 1'(RESET_CHANNEL);
            band <= RESET_CHANNEL != 0 ? 4'(RESET_BAND_3100) : 4'(RESET_BAND_3000);
        end else begin
            if (hop)
                n31 <= channel;
            else if (state == SEARCH)
                n31 <= n31_try;

            if (band_override)
                band <= band_manual;
            else if (hop)
                band <= band_stored;
            else if (state == SEARCH)
                band <= band_try;
        end

    // pump and hold plan, taken over on the falling edge
    logic en_cp_plan, hold_plan;
    logic [6:1] bw_plan;

    always_ff @(posedge fb or negedge logic_rst_n)
        if (!logic_rst_n) begin
            en_cp_plan <= 1'b0;
            hold_plan <= 1'b1;
        end else if (hop) begin
            en_cp_plan <= 1'b1;
            hold_plan <= 1'b0;
        end else if (search_start) begin
            en_cp_plan <= 1'b0;
            hold_plan <= 1'b1;
        end else if (state == RUN && ref_lost) begin
            en_cp_plan <= 1'b0;
        end else if (state == SEARCH && search_done) begin
            en_cp_plan <= 1'b0;
            hold_plan <= 1'b1;
        end

    always_comb
        for (int j = 1; j <= 6; j++)
            bw_plan[j] = bw_override ? bw_manual[j] : level >= 3'(j);

    always_ff @(negedge fb or negedge logic_rst_n)
        if (!logic_rst_n) begin
            en_cp <= 1'b0;
            hold <= 1'b1;
            bw <= '1;
        end else begin
            en_cp <= en_cp_plan;
            hold <= hold_plan;
            bw <= bw_plan;
        end

endmodule
