// Band search for both channels with the pump off. Each trial counts fb
// cycles over 1024 toggle periods (4096 reference cycles), where a band on
// target gives 4096. A four-trial binary search and both neighbours of its
// nearest band pick the code nearest the target, and a code more than one
// band step away sets fail.
module dipra_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       toggle_rise,
    input  logic       paused,
    output logic [3:0] band_try,
    output logic       n31_try,
    output logic       busy,
    output logic       store,
    output logic       store_channel,
    output logic [3:0] store_band,
    output logic       done,
    output logic       fail
);

    localparam int SETTLE = 16;
    localparam int PERIODS = 1024;
    localparam logic [13:0] TARGET = 14'd4096;

    typedef enum logic [3:0] {
        IDLE, SETTLING, ALIGN, COUNT, MAGNITUDE, BINARY, NEXT_BIT,
        CENTRE, LOWER, UPPER, CHOOSE, CHECK
    } state_t;

    state_t state, after_trial;

    logic [4:0] settle;
    logic [9:0] periods;
    logic [13:0] count;
    logic was_paused;
    logic signed [14:0] error;
    logic [13:0] magnitude;

    logic [1:0] bit_index;
    logic [3:0] code;

    // best of the binary trials
    logic [3:0] best_band;
    logic signed [14:0] best_error;
    logic [13:0] best_magnitude;

    // centre and neighbours
    logic [3:0] centre;
    logic signed [14:0] lower_error, upper_error;
    logic [13:0] lower_magnitude, upper_magnitude;
    logic lower_valid, upper_valid;
    logic [3:0] pick_band;
    logic [13:0] pick_magnitude;
    logic signed [14:0] band_step;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            after_trial <= IDLE;
            settle <= '0;
            periods <= '0;
            count <= '0;
            was_paused <= 1'b0;
            error <= '0;
            magnitude <= '0;
            bit_index <= '0;
            code <= '0;
            best_band <= '0;
            best_error <= '0;
            best_magnitude <= '1;
            centre <= '0;
            lower_error <= '0;
            upper_error <= '0;
            lower_magnitude <= '0;
            upper_magnitude <= '0;
            lower_valid <= 1'b0;
            upper_valid <= 1'b0;
            pick_band <= '0;
            pick_magnitude <= '0;
            band_step <= '0;
            band_try <= '0;
            n31_try <= 1'b0;
            store <= 1'b0;
            store_channel <= 1'b0;
            store_band <= '0;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            store <= 1'b0;
            done <= 1'b0;

            if (abort) begin
                state <= IDLE;
            end else if (start) begin
                n31_try <= 1'b0;
                fail <= 1'b0;
                code <= '0;
                bit_index <= 2'd3;
                best_magnitude <= '1;
                band_try <= 4'd8;
                after_trial <= BINARY;
                settle <= '0;
                state <= SETTLING;
            end else begin
                case (state)
                    IDLE: ;

                    // one trial
                    SETTLING: begin
                        settle <= settle + 5'd1;
                        if (settle == 5'(SETTLE - 1))
                            state <= ALIGN;
                    end

                    ALIGN:
                        if (toggle_rise) begin
                            count <= 14'd1;
                            periods <= '0;
                            was_paused <= 1'b0;
                            state <= COUNT;
                        end

                    COUNT: begin
                        if (count != '1)
                            count <= count + 14'd1;
                        if (paused)
                            was_paused <= 1'b1;
                        if (toggle_rise) begin
                            periods <= periods + 10'd1;
                            if (periods == 10'(PERIODS - 1)) begin
                                error <= $signed({1'b0, count}) - $signed({1'b0, TARGET});
                                if (was_paused || paused)
                                    state <= ALIGN;
                                else
                                    state <= MAGNITUDE;
                            end
                        end
                    end

                    MAGNITUDE: begin
                        magnitude <= error[14] ? 14'(-error) : error[13:0];
                        state <= after_trial;
                    end

                    // binary search, slow bands count low
                    BINARY: begin
                        if (magnitude < best_magnitude) begin
                            best_band <= band_try;
                            best_error <= error;
                            best_magnitude <= magnitude;
                        end
                        if (error <= 0)
                            code <= band_try;
                        if (bit_index == 2'd0)
                            state <= CENTRE;
                        else
                            state <= NEXT_BIT;
                        bit_index <= bit_index - 2'd1;
                    end

                    NEXT_BIT: begin
                        band_try <= code | (4'd1 << bit_index);
                        settle <= '0;
                        state <= SETTLING;
                    end

                    // neighbours of the best binary trial
                    CENTRE: begin
                        centre <= best_band;
                        lower_valid <= 1'b0;
                        upper_valid <= 1'b0;
                        settle <= '0;
                        if (best_band != 4'd0) begin
                            band_try <= best_band - 4'd1;
                            after_trial <= LOWER;
                            state <= SETTLING;
                        end else begin
                            band_try <= best_band + 4'd1;
                            after_trial <= UPPER;
                            state <= SETTLING;
                        end
                    end

                    LOWER: begin
                        lower_error <= error;
                        lower_magnitude <= magnitude;
                        lower_valid <= 1'b1;
                        settle <= '0;
                        if (centre != 4'd15) begin
                            band_try <= centre + 4'd1;
                            after_trial <= UPPER;
                            state <= SETTLING;
                        end else begin
                            state <= CHOOSE;
                        end
                    end

                    UPPER: begin
                        upper_error <= error;
                        upper_magnitude <= magnitude;
                        upper_valid <= 1'b1;
                        state <= CHOOSE;
                    end

                    // nearest of the three, and the band step beside it
                    CHOOSE: begin
                        if (lower_valid && lower_magnitude < best_magnitude
                                && !(upper_valid && upper_magnitude < lower_magnitude)) begin
                            pick_band <= centre - 4'd1;
                            pick_magnitude <= lower_magnitude;
                            band_step <= best_error - lower_error;
                        end else if (upper_valid && upper_magnitude < best_magnitude) begin
                            pick_band <= centre + 4'd1;
                            pick_magnitude <= upper_magnitude;
                            band_step <= upper_error - best_error;
                        end else begin
                            pick_band <= centre;
                            pick_magnitude <= best_magnitude;
                            band_step <= upper_valid ? upper_error - best_error
                                                     : best_error - lower_error;
                        end
                        state <= CHECK;
                    end

                    CHECK: begin
                        store <= 1'b1;
                        store_channel <= n31_try;
                        store_band <= pick_band;
                        if (band_step < 0 || $signed({1'b0, pick_magnitude}) > band_step)
                            fail <= 1'b1;
                        if (!n31_try) begin
                            n31_try <= 1'b1;
                            code <= '0;
                            bit_index <= 2'd3;
                            best_magnitude <= '1;
                            band_try <= 4'd8;
                            after_trial <= BINARY;
                            settle <= '0;
                            state <= SETTLING;
                        end else begin
                            done <= 1'b1;
                            state <= IDLE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end

    assign busy = state != IDLE;

endmodule
