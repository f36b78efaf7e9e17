// Bandwidth-step sequencer. A start puts the loop in state 6 (wide), and the
// state then falls by one after t0 + t1, t0 + t1 + t2 and so on up to t6, or
// straight to 0 after t0 in the one-step schedule. Times are in fb cycles.
module dipra_steps (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             run,
    input  logic             one_step,
    input  logic [6:0][11:0] step_time,
    output logic [2:0]       level
);

    logic [2:0] index;
    logic [11:0] timer;
    logic [11:0] limit;

    assign limit = step_time[index];

    // A time of 0 acts as 1, because the timer already reads 1 on the cycle
    // after a step.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            level <= 3'd6;
            index <= '0;
            timer <= 12'd1;
        end else if (start) begin
            level <= 3'd6;
            index <= '0;
            timer <= 12'd1;
        end else if (run && level != 3'd0) begin
            if (timer >= limit) begin
                timer <= 12'd1;
                if (index == 3'd0 && one_step) begin
                    level <= 3'd0;
                end else begin
                    if (index != 3'd0)
                        level <= level - 3'd1;
                    index <= index + 3'd1;
                end
            end else begin
                timer <= timer + 12'd1;
            end
        end

endmodule
