// Self-checking testbench of dipra_ctrl
`timescale 1ps / 1fs

module tb_dipra_ctrl;

    // PRESET 1 starts from preset register contents. TABLE 1 puts 3.10 GHz
    // above the oscillator's reach, TABLE 2 puts both channels below it.
    parameter int PRESET = 0;
    parameter int TABLE = 0;

    localparam int T0 = 13, T1 = 21, T2 = 34, T3 = 5, T4 = 8, T5 = 55, T6 = 3;

    logic fb = 1'b0;
    logic rst_n = 1'b1;
    logic ref_clk = 1'b0;
    logic refmiss = 1'b0;
    logic spi_sclk = 1'b0;
    logic spi_cs_n = 1'b1;
    logic spi_mosi = 1'b0;
    wire spi_miso, en_cp, hold, n31;
    wire [3:0] band;
    wire [6:1] bw;

    dipra_ctrl #(
        .RESET_CAL_DONE(PRESET),
        .RESET_BAND_3000(PRESET != 0 ? 6 : 0),
        .RESET_BAND_3100(PRESET != 0 ? 11 : 0),
        .RESET_T0(PRESET != 0 ? T0 : 40),
        .RESET_T1(PRESET != 0 ? T1 : 40),
        .RESET_T2(PRESET != 0 ? T2 : 40),
        .RESET_T3(PRESET != 0 ? T3 : 40),
        .RESET_T4(PRESET != 0 ? T4 : 40),
        .RESET_T5(PRESET != 0 ? T5 : 40),
        .RESET_T6(PRESET != 0 ? T6 : 40)
    ) dut (
        .fb, .rst_n, .ref_clk, .refmiss, .spi_sclk, .spi_cs_n, .spi_mosi,
        .spi_miso, .en_cp, .hold, .n31, .band, .bw
    );

    // results
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s (at %0.1f ns)", name, $realtime / 1000.0);
        end
    endtask

    // reference, 100 MHz, stopped while ref_run is clear
    bit ref_run = 1'b1;

    initial forever begin
        #5000;
        ref_clk = ref_run ? !ref_clk : 1'b0;
    end

    // oscillator and divider stand-in
    // The band takes effect at the next rising edge of fb. fb_fixed_ps forces
    // the period, which stands in for a locked loop.
    real fb_fixed_ps = 0.0;

    function automatic real band_ghz(input logic [3:0] code);
        if ($isunknown(code))
            return 3.0;
        case (TABLE)
            1: return 2.700 + 0.020 * code;
            2: return 3.150 + 0.020 * code;
            default: return 2.885 + 0.020 * code;
        endcase
    endfunction

    initial forever begin
        real period;
        period = fb_fixed_ps > 0.0 ? fb_fixed_ps
                                   : (n31 === 1'b1 ? 31.0 : 30.0) * 1000.0 / band_ghz(band);
        #(period / 2.0) fb = 1'b1;
        #(period / 2.0) fb = 1'b0;
    end

    // phase detector stand-in with the missing-reference flag
    logic up = 1'b0, dn = 1'b0;

    always @(posedge ref_clk) up = 1'b1;

    bit pfd_quiet = 1'b0;

    always @(posedge fb) begin
        if (dn && !pfd_quiet)
            refmiss = 1'b1;
        dn = 1'b1;
    end

    always @(posedge up or posedge dn)
        if (up && dn) begin
            #200;
            up = 1'b0;
            dn = 1'b0;
            refmiss = 1'b0;
        end

    // edge monitors
    realtime last_rise = 0, last_fall = 0;
    int rises = 0, falls = 0;
    int bw_changes = 0, bw_off_edge = 0;
    int band_changes = 0, band_off_edge = 0;
    int pump_changes = 0, pump_off_edge = 0;

    always @(posedge fb) begin
        last_rise = $realtime;
        rises++;
    end

    always @(negedge fb) begin
        last_fall = $realtime;
        falls++;
    end

    always @(bw)
        if (rst_n === 1'b1 && $realtime > 0) begin
            bw_changes++;
            if ($realtime != last_fall || fb !== 1'b0)
                bw_off_edge++;
        end

    always @(en_cp or hold)
        if (rst_n === 1'b1 && $realtime > 0) begin
            pump_changes++;
            if ($realtime != last_fall || fb !== 1'b0)
                pump_off_edge++;
        end

    always @(band or n31)
        if (rst_n === 1'b1 && $realtime > 0) begin
            band_changes++;
            if ($realtime != last_rise || fb !== 1'b1)
                band_off_edge++;
        end

    // edge counts at the last cs_n rise and the last band or n31 change
    int cs_rise = 0, band_change_rise = 0, band_change_fall = 0;

    always @(posedge spi_cs_n) cs_rise = rises;

    always @(band or n31) begin
        band_change_rise = rises;
        band_change_fall = falls;
    end

    // bw change log, in falling edges
    int bw_fall[0:63];
    logic [6:1] bw_value[0:63];
    int bw_logged = 0;

    always @(bw)
        if (rst_n === 1'b1 && bw_logged < 64) begin
            bw_fall[bw_logged] = falls;
            bw_value[bw_logged] = bw;
            bw_logged++;
        end

    // refmiss pulses while the search runs
    int search_misses = 0;

    always @(posedge refmiss)
        if (dut.search_busy === 1'b1)
            search_misses++;

    // search trials, counted from the search's own states
    int trials = 0, repeats = 0;
    logic [3:0] search_last = '0;

    always @(posedge fb) begin
        if (dut.search.state == 4)
            trials++;
        if (dut.search.state == 2 && search_last == 3)
            repeats++;
        search_last = dut.search.state;
    end

    // rising edge of the last reference toggle change seen by the logic
    int toggle_change_rise = 0;

    always @(dut.refmon.toggle_seen) toggle_change_rise = rises;

    // SPI master, 10 MHz
    task automatic spi_frame(input int length, input logic [15:0] word, output logic [7:0] data);
        data = '0;
        spi_cs_n = 1'b0;
        #50000;
        for (int k = 0; k < length; k++) begin
            spi_mosi = k < 16 ? word[15 - k] : 1'b0;
            #50000;
            if (k >= 8 && k < 16)
                data[15 - k] = spi_miso;
            spi_sclk = 1'b1;
            #50000;
            spi_sclk = 1'b0;
        end
        #50000;
        spi_cs_n = 1'b1;
        #100000;
    endtask

    task automatic spi_write(input logic [6:0] address, input logic [7:0] value);
        logic [7:0] unused;
        spi_frame(16, {1'b1, address, value}, unused);
    endtask

    task automatic spi_read(input logic [6:0] address, output logic [7:0] value);
        spi_frame(16, {1'b0, address, 8'h00}, value);
    endtask

    function automatic int schedule_end(input int step, input int t0, input int t1, input int t2,
                                        input int t3, input int t4, input int t5, input int t6);
        int times[7];
        int total;
        times = '{t0, t1, t2, t3, t4, t5, t6};
        total = 0;
        for (int j = 0; j <= step; j++)
            total += times[j] < 1 ? 1 : times[j];
        return total;
    endfunction

    // Checks the six steps of a stepped schedule, or the one of a one-step
    // schedule, logged from entry first onwards, against the falling edge that
    // started the hop.
    task automatic check_schedule(input int start, input int first, input bit one_step,
                                  input string name);
        int expected;
        bit good;
        good = 1'b1;
        if (one_step) begin
            if (bw_logged < first + 1 || bw_value[first] !== 6'b000000
                    || bw_fall[first] - start != T0)
                good = 1'b0;
        end else begin
            if (bw_logged < first + 6)
                good = 1'b0;
            for (int j = 1; j <= 6 && good; j++) begin
                expected = schedule_end(j, T0, T1, T2, T3, T4, T5, T6);
                if (bw_value[first + j - 1] !== 6'(6'b111111 >> j)
                        || bw_fall[first + j - 1] - start != expected) begin
                    $display("  step %0d: bw %b after %0d falling edges, expected %b after %0d",
                             j, bw_value[first + j - 1], bw_fall[first + j - 1] - start,
                             6'(6'b111111 >> j), expected);
                    good = 1'b0;
                end
            end
        end
        check(good, name);
    endtask

    task automatic wait_falls(input int count);
        repeat (count) @(negedge fb);
    endtask

    task automatic write_times();
        spi_write(7'h10, 8'(T0));
        spi_write(7'h12, 8'(T1));
        spi_write(7'h14, 8'(T2));
        spi_write(7'h16, 8'(T3));
        spi_write(7'h18, 8'(T4));
        spi_write(7'h1a, 8'(T5));
        spi_write(7'h1c, 8'(T6));
    endtask

    // the run
    logic [7:0] value;
    int first, release_rise, start_fall;
    realtime time_mark;

    initial begin
        // reset
        #1 rst_n = 1'b0;
        if (PRESET == 0)
            ref_run = 1'b0;
        #200000;
        check(en_cp === 1'b0 && hold === 1'b1 && bw === 6'b111111, "reset: pump off, hold closed, wide");
        @(negedge fb);
        rst_n = 1'b1;
        release_rise = rises;

        if (PRESET != 0) begin
            // preset start: the hold opens on the falling edge after the third rising edge
            @(posedge en_cp);
            check(rises - release_rise == 3 && fb === 1'b0, "preset: hold opens after the third rising edge");
            check(hold === 1'b0 && bw === 6'b111111 && band === 4'd6 && n31 === 1'b0,
                  "preset: wide state with the stored band");
            check(dut.state == 2 && trials == 0, "preset: no search");
            start_fall = falls;
            first = bw_logged;
            wait_falls(200);
            check_schedule(start_fall, first, 1'b0, "preset: stepped schedule from the preset times");

        end else if (TABLE != 0) begin
            // a channel out of reach
            ref_run = 1'b1;
            wait (dut.search_done === 1'b1);
            wait_falls(100);
            spi_read(7'h03, value);
            check(value[4] === 1'b1 && value[3] === 1'b0, "search fail: cal_fail set, cal_done clear");
            spi_read(7'h06, value);
            check(value === (TABLE == 1 ? 8'd15 : 8'd0), "search fail: nearest band stored for 3.00 GHz");
            spi_read(7'h07, value);
            check(value === (TABLE == 1 ? 8'd15 : 8'd0), "search fail: nearest band stored for 3.10 GHz");
            wait_falls(1000);
            check(en_cp === 1'b0 && hold === 1'b1, "search fail: pump stays off, hold stays closed");

        end else begin
            // power-up without the reference
            wait_falls(300);
            check(dut.ref_lost === 1'b1 && dut.search_busy === 1'b1,
                  "power-up without reference: ref_lost while the search waits");
            spi_read(7'h03, value);
            check(value[2] === 1'b1 && value[5] === 1'b1, "power-up without reference: status reads ref_lost and calibrating");
            ref_run = 1'b1;
            time_mark = $realtime;

            // cold start search
            wait (dut.search_done === 1'b1);
            check($realtime - time_mark < 600.0e6, "search: ends within 0.6 ms with refmiss on fast bands");
            check(trials == 12, $sformatf("search: twelve trials (%0d)", trials));
            check(search_misses > 20 && repeats == 0,
                  $sformatf("search: %0d refmiss pulses on fast bands repeat no trial", search_misses));
            check(pump_changes == 0, "search: pump off and hold closed throughout");
            @(posedge en_cp);
            start_fall = falls;
            first = bw_logged;
            check(band === 4'd6 && n31 === 1'b0 && hold === 1'b0 && bw === 6'b111111,
                  "search: hop to 3.00 GHz in the wide state with band 6");
            spi_read(7'h06, value);
            check(value === 8'd6, "search: band_3000 reads 6");
            spi_read(7'h07, value);
            check(value === 8'd11, "search: band_3100 reads 11");
            spi_read(7'h03, value);
            check(value[3] === 1'b1 && value[4] === 1'b0 && value[2] === 1'b0,
                  "search: cal_done set, cal_fail and ref_lost clear");
            check(bw_logged == first + 6 && bw === 6'b000000
                  && bw_fall[first + 5] - start_fall == 280,
                  "default schedule: nominal 280 falling edges after the hop");

            // register contents after the search
            begin : contents
                static logic [6:0] addresses[17] = '{7'h00, 7'h01, 7'h04, 7'h05, 7'h06, 7'h07, 7'h08,
                                              7'h09, 7'h0a, 7'h0b, 7'h0c, 7'h10, 7'h11, 7'h12,
                                              7'h13, 7'h1c, 7'h1d};
                static logic [7:0] expected[17] = '{8'd0, 8'd0, 8'd0, 8'd1, 8'd6, 8'd11, 8'd0,
                                             8'd0, 8'd128, 8'd2, 8'd16, 8'd40, 8'd0, 8'd40,
                                             8'd0, 8'd40, 8'd0};
                bit good;
                good = 1'b1;
                for (int i = 0; i < 17; i++) begin
                    spi_read(addresses[i], value);
                    if (value !== expected[i]) begin
                        $display("  register %h reads %h, expected %h", addresses[i], value, expected[i]);
                        good = 1'b0;
                    end
                end
                check(good, "spi: register contents after the search");
            end

            // register access
            spi_write(7'h0a, 8'h5a);
            spi_read(7'h0a, value);
            check(value === 8'h5a, "spi: lock_window reads back");
            spi_write(7'h0a, 8'd128);
            spi_write(7'h11, 8'hf7);
            spi_read(7'h11, value);
            check(value === 8'h07, "spi: t0_high keeps bits 3:0");
            spi_read(7'h10, value);
            check(value === 8'd40, "spi: t0_low untouched by the high byte");
            spi_write(7'h11, 8'h00);
            spi_frame(16, {1'b1, 7'h09, 8'h2a}, value);
            check(value === 8'h00, "spi: a write returns the old value");
            spi_read(7'h09, value);
            check(value === 8'h2a, "spi: bw_manual reads back");
            spi_write(7'h09, 8'h00);

            // bad frames
            spi_read(7'h04, value);
            check(value === 8'd0, "spi: no bad frames so far");
            band_changes = 0;
            spi_frame(15, {1'b1, 7'h00, 8'h01}, value);
            spi_frame(17, {1'b1, 7'h00, 8'h01}, value);
            spi_frame(0, 16'h0000, value);
            spi_write(7'h0d, 8'h01);
            spi_read(7'h0e, value);
            check(value === 8'h00, "spi: unused address reads 0");
            spi_write(7'h03, 8'hff);
            spi_write(7'h04, 8'hff);
            spi_read(7'h04, value);
            check(value === 8'd7, $sformatf("spi: seven bad frames counted (%0d)", value));
            check(band_changes == 0 && n31 === 1'b0, "spi: bad frames change nothing");
            spi_read(7'h00, value);
            check(value === 8'h00, "spi: channel unchanged by short and long frames");
            spi_write(7'h02, 8'h04);
            spi_read(7'h04, value);
            check(value === 8'd0, "spi: clear_bad_frames");

            // handshake and hop order on the edges
            wait_falls(2);
            first = bw_logged;
            spi_frame(16, {1'b1, 7'h00, 8'h01}, value);
            check(band_change_rise - cs_rise == 4,
                  $sformatf("handshake: hop %0d rising edges after cs_n rises", band_change_rise - cs_rise));
            check(n31 === 1'b1 && band === 4'd11, "hop order: n31 and band 11 for 3.10 GHz");
            check(bw_logged == first + 1 && bw_value[first] === 6'b111111
                  && bw_fall[first] == band_change_fall + 1,
                  "hop order: bw wide on the falling edge after the band edge");
            wait_falls(400);

            // the preset's contents written over SPI give the preset's hop
            write_times();
            spi_write(7'h05, 8'h01);
            wait_falls(4);
            first = bw_logged;
            spi_frame(16, {1'b1, 7'h00, 8'h00}, value);
            wait_falls(200);
            check(bw_value[first] === 6'b111111, "spi contents: wide on the hop");
            check_schedule(bw_fall[first], first + 1, 1'b0, "spi contents: stepped schedule as in the preset run");
            check(band === 4'd6 && n31 === 1'b0, "spi contents: band 6 at 3.00 GHz");

            // one-step schedule
            spi_write(7'h01, 8'h01);
            first = bw_logged;
            spi_write(7'h00, 8'h00);
            wait_falls(100);
            check(bw_value[first] === 6'b111111, "one-step: wide on the hop");
            check_schedule(bw_fall[first], first + 1, 1'b1, "one-step: wide to nominal after t0");
            spi_write(7'h01, 8'h00);

            // overrides
            spi_write(7'h09, 8'h15);
            spi_write(7'h08, 8'h03);
            spi_write(7'h01, 8'h06);
            wait_falls(2);
            check(bw === 6'h15 && band === 4'd3, "override: bw and band follow the manual registers");
            spi_write(7'h01, 8'h00);
            wait_falls(2);
            check(band === 4'd3 && bw === 6'h00, "override: released outputs wait for the next hop");
            spi_write(7'h00, 8'h00);
            wait_falls(400);

            // lock window
            // Running open, fb slips against the reference and may already have set
            // loss_of_lock, so it is cleared after the hop.
            fb_fixed_ps = 10000.0;
            spi_write(7'h00, 8'h00);
            spi_write(7'h02, 8'h02);
            wait_falls(2 * 512 + 100);
            check(dut.locked === 1'b1, "lock: locked after a window at the reference rate");
            spi_read(7'h03, value);
            check(value[0] === 1'b1 && value[1] === 1'b0, "lock: status locked, no loss");

            // a cycle slip while locked
            @(posedge fb);
            #3000 refmiss = 1'b1;
            #2000 refmiss = 1'b0;
            wait_falls(20);
            spi_read(7'h03, value);
            check(value[1] === 1'b1, "lock: a cycle slip sets loss_of_lock");
            spi_write(7'h02, 8'h02);
            spi_read(7'h03, value);
            check(value[1] === 1'b0, "lock: clear_loss");
            wait_falls(2 * 512 + 100);
            check(dut.locked === 1'b1, "lock: locked again");

            // a new window length while locked
            spi_write(7'h0a, 8'd64);
            wait_falls(100);
            spi_write(7'h0a, 8'd128);
            wait_falls(2 * 512 + 100);
            spi_read(7'h03, value);
            check(value[0] === 1'b1 && value[1] === 1'b0, "lock: window changes while locked keep lock");

            // fb 0.2 % fast stays locked (1 count in 512), 1 % fast fails (5 counts)
            // The phase detector's refmiss is muted here so that only the window acts.
            pfd_quiet = 1'b1;
            fb_fixed_ps = 9980.0;
            wait_falls(2 * 520);
            spi_read(7'h03, value);
            check(value[0] === 1'b1 && value[1] === 1'b0, "lock: 0.2 % off stays locked");
            fb_fixed_ps = 9900.0;
            wait_falls(2 * 520);
            spi_read(7'h03, value);
            check(value[0] === 1'b0 && value[1] === 1'b1, "lock: 1 % off drops lock and sets loss");
            fb_fixed_ps = 10000.0;
            pfd_quiet = 1'b0;
            spi_write(7'h02, 8'h02);
            wait_falls(2 * 512 + 100);

            // a short reference drop changes nothing
            pump_changes = 0;
            ref_run = 1'b0;
            #100000;
            ref_run = 1'b1;
            wait_falls(50);
            check(pump_changes == 0 && dut.ref_lost === 1'b0, "reference drop of 10 cycles: no ref_lost");

            // reference loss after exactly 16 cycles
            ref_run = 1'b0;
            @(posedge dut.ref_lost);
            check(rises - toggle_change_rise == 16 + 2,
                  $sformatf("reference loss: ref_lost 16 cycles after the last toggle edge (%0d + 2)",
                            rises - toggle_change_rise - 2));
            @(negedge en_cp);
            check(hold === 1'b0 && bw === 6'b000000, "reference loss: pump off, hold open, bw kept");
            wait_falls(200);
            check(en_cp === 1'b0, "reference loss: pump stays off");
            ref_run = 1'b1;
            @(posedge en_cp);
            check(bw === 6'b111111 && hold === 1'b0 && band === 4'd6,
                  "reference return: wide state with the stored band");
            check(dut.ref_lost === 1'b0, "reference return: ref_lost clear");
            wait_falls(300);

            // a longer loss window, and a channel write while the reference is lost
            spi_write(7'h0c, 8'd40);
            ref_run = 1'b0;
            @(posedge dut.ref_lost);
            check(rises - toggle_change_rise == 40 + 2,
                  $sformatf("loss window 40: ref_lost %0d + 2 cycles after the last toggle edge",
                            rises - toggle_change_rise - 2));
            spi_write(7'h00, 8'h01);
            check(en_cp === 1'b0 && n31 === 1'b0, "reference loss: a channel write waits");
            ref_run = 1'b1;
            @(posedge en_cp);
            check(n31 === 1'b1 && band === 4'd11 && bw === 6'b111111,
                  "reference return: hop to the channel written while lost");
            spi_write(7'h0c, 8'd16);
            wait_falls(300);

            // return with cal_done clear calibrates first
            fb_fixed_ps = 0.0;
            spi_write(7'h05, 8'h00);
            trials = 0;
            ref_run = 1'b0;
            @(posedge dut.ref_lost);
            ref_run = 1'b1;
            @(posedge en_cp);
            check(trials == 12 && band === 4'd11 && n31 === 1'b1,
                  $sformatf("reference return without cal_done: search first (%0d trials)", trials));
            spi_read(7'h03, value);
            check(value[3] === 1'b1, "reference return without cal_done: cal_done set by the search");
            wait_falls(300);

            // recalibration with a drop in the middle of a trial
            trials = 0;
            repeats = 0;
            spi_write(7'h06, 8'h00);
            spi_write(7'h02, 8'h01);
            wait_falls(2000);
            check(hold === 1'b1 && en_cp === 1'b0, "recalibration: hold closed, pump off");
            ref_run = 1'b0;
            #300000;
            ref_run = 1'b1;
            wait (dut.search_done === 1'b1);
            check(repeats == 1 && trials == 12,
                  $sformatf("recalibration: the trial with the drop is repeated (%0d repeats, %0d trials)",
                            repeats, trials));
            spi_read(7'h06, value);
            check(value === 8'd6, "recalibration: band_3000 found again");

            // a channel write stops a search
            spi_write(7'h02, 8'h01);
            wait_falls(3000);
            spi_write(7'h00, 8'h01);
            wait_falls(4);
            check(dut.search_busy === 1'b0 && en_cp === 1'b1 && band === 4'd11,
                  "channel write during a search: hop with the stored band");
            wait_falls(400);
        end

        // edges over the whole run
        // The failed search never moves bw.
        check((bw_changes > 0 || TABLE != 0) && bw_off_edge == 0, "edges: bw changes only on falling edges");
        check(pump_off_edge == 0, "edges: en_cp and hold change only on falling edges");
        check(band_off_edge == 0, "edges: band and n31 change only on rising edges");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // watchdog
    initial begin
        #5.0e9;
        check(1'b0, "watchdog: run did not finish in 5 ms");
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
