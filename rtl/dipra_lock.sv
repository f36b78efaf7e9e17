// Lock detector. It counts fb cycles over a window of reference toggle periods
// (4 reference cycles each) and calls the loop locked when the count is within
// the tolerance of 4 per period. Loss of lock is sticky and is raised by a
// failed window or a cycle slip while the loop is locked.
module dipra_lock (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       toggle_rise,
    input  logic       slip,
    input  logic       clear_loss,
    input  logic [7:0] window,
    input  logic [7:0] tolerance,
    output logic       locked,
    output logic       loss_of_lock
);

    logic active;
    logic [7:0] periods;
    logic [10:0] count;
    logic [10:0] expected;
    logic judge;
    logic signed [11:0] difference;
    logic [10:0] distance;
    logic judged;
    logic in_tolerance;

    // a window of 0 is 256 periods
    assign expected = window == 8'd0 ? 11'd1024 : {1'b0, window, 2'b00};

    // window count
    // A new window length restarts the count, so that no window is judged
    // against the wrong length. locked keeps its value meanwhile.
    logic [7:0] window_last;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            active <= 1'b0;
            periods <= '0;
            count <= '0;
            judge <= 1'b0;
            difference <= '0;
            window_last <= '0;
        end else begin
            judge <= 1'b0;
            window_last <= window;
            if (!enable || restart || window != window_last) begin
                active <= 1'b0;
            end else if (!active) begin
                if (toggle_rise) begin
                    active <= 1'b1;
                    periods <= '0;
                    count <= 11'd1;
                end
            end else begin
                if (count != '1)
                    count <= count + 11'd1;
                if (toggle_rise) begin
                    periods <= periods + 8'd1;
                    if (periods + 8'd1 == window) begin
                        difference <= $signed({1'b0, count}) - $signed({1'b0, expected});
                        judge <= 1'b1;
                        periods <= '0;
                        count <= 11'd1;
                    end
                end
            end
        end

    // judgement, one cycle later
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            distance <= '0;
            judged <= 1'b0;
        end else begin
            distance <= difference[11] ? 11'(-difference) : difference[10:0];
            judged <= judge && enable && !restart;
        end

    assign in_tolerance = distance <= {3'b000, tolerance};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            locked <= 1'b0;
            loss_of_lock <= 1'b0;
        end else begin
            if (!enable || restart)
                locked <= 1'b0;
            else if (slip)
                locked <= 1'b0;
            else if (judged)
                locked <= in_tolerance;

            if (clear_loss)
                loss_of_lock <= 1'b0;
            else if (enable && !restart && locked && (slip || (judged && !in_tolerance)))
                loss_of_lock <= 1'b1;
        end

endmodule
