// Reference monitor: watches the reference through a divide-by-4 toggle and
// catches every refmiss pulse. It reports toggle edges, pauses of the toggle,
// reference loss and cycle slips, all in the fb domain.
module dipra_refmon (
    input  logic       fb,
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic       refmiss,
    input  logic [7:0] loss_window,
    output logic       toggle_rise,
    output logic       paused,
    output logic       ref_lost,
    output logic       slip
);

    localparam int PAUSE = 4;
    localparam int RUN_TO_RETURN = 8;
    localparam int SLIP_WAIT = 8;

    // reference domain
    // The reset is released on fb, not on ref_clk. A ref_clk edge at the release
    // can only shift the toggle's phase, which nothing depends on.
    logic ref_phase;
    logic ref_toggle;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            ref_phase <= 1'b0;
            ref_toggle <= 1'b0;
        end else begin
            ref_phase <= !ref_phase;
            if (ref_phase)
                ref_toggle <= !ref_toggle;
        end

    // refmiss pulse catcher
    // A slip's refmiss pulse can end before the next fb edge, so each rising
    // edge flips a flop of its own and the fb domain looks for flips.
    logic miss_toggle;

    always_ff @(posedge refmiss or negedge rst_n)
        if (!rst_n)
            miss_toggle <= 1'b0;
        else
            miss_toggle <= !miss_toggle;

    // synchronisers
    logic toggle_seen, toggle_last;
    logic miss_level;
    logic miss_seen, miss_last;

    dipra_sync toggle_sync (.clk(fb), .rst_n, .d(ref_toggle), .q(toggle_seen));
    dipra_sync miss_level_sync (.clk(fb), .rst_n, .d(refmiss), .q(miss_level));
    dipra_sync miss_event_sync (.clk(fb), .rst_n, .d(miss_toggle), .q(miss_seen));

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) begin
            toggle_last <= 1'b0;
            miss_last <= 1'b0;
        end else begin
            toggle_last <= toggle_seen;
            miss_last <= miss_seen;
        end

    logic toggle_change, miss_event;
    assign toggle_change = toggle_seen ^ toggle_last;
    assign toggle_rise = toggle_seen & !toggle_last;
    assign miss_event = miss_seen ^ miss_last;

    // fb cycles since the last toggle edge
    logic [7:0] stall;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n)
            stall <= '0;
        else if (toggle_change)
            stall <= '0;
        else if (stall != 8'hff)
            stall <= stall + 8'd1;

    assign paused = stall >= 8'(PAUSE);

    // reference loss and return
    // Windows under PAUSE are raised to it, because the toggle rests for up to
    // three fb cycles while the reference is present.
    logic [7:0] window;
    logic [3:0] run;

    assign window = loss_window < 8'(PAUSE) ? 8'(PAUSE) : loss_window;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n)
            run <= '0;
        else if (paused)
            run <= '0;
        else if (toggle_change && run != 4'(RUN_TO_RETURN))
            run <= run + 4'd1;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n)
            ref_lost <= 1'b0;
        else if (!ref_lost && stall >= window && miss_level)
            ref_lost <= 1'b1;
        else if (ref_lost && run == 4'(RUN_TO_RETURN))
            ref_lost <= 1'b0;

    // cycle slips
    // A refmiss counts as a slip only if the toggle keeps running for SLIP_WAIT
    // cycles after it. A stopping reference raises refmiss too, and its toggle
    // pause shows up a few cycles later.
    logic [3:0] slip_timer;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n)
            slip_timer <= '0;
        else if (paused)
            slip_timer <= '0;
        else if (miss_event)
            slip_timer <= 4'(SLIP_WAIT);
        else if (slip_timer != '0)
            slip_timer <= slip_timer - 4'd1;

    assign slip = slip_timer == 4'd1 && !paused;

endmodule
