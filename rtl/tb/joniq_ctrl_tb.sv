// Directed testbench of joniq_ctrl around a behavioural ring, detector and realignment.

`timescale 1ns/1ps

module joniq_ctrl_tb;

    // DUT
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       clk_div = 1'b0;
    logic       i_sign = 1'b0;
    logic       q_sign = 1'b0;
    logic       pd_sign = 1'b0;
    logic       vctrl_high = 1'b0;
    logic       vctrl_low = 1'b0;
    logic       reg_write = 1'b0;
    logic [2:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic [7:0] reg_rdata;
    logic       en_bias;
    logic       en_ring;
    logic [1:0] ring_range;
    logic [4:0] band;
    logic [2:0] beta;
    logic       mode_fd;
    logic       fd_gate_up;
    logic       fd_gate_dn;
    logic       fd_force_up;
    logic       fd_force_dn;
    logic       pd_up;
    logic       pd_dn;
    logic       pump_rst;
    logic       lock;
    logic       lol;
    logic       cal_fail;
    logic       ring_fault;

    joniq_ctrl dut (.*);

    // RING AND LOOP MODEL
    // Range 3 band 0 runs at ring_top; each range step is x1.2 and each band step 1.2 % slower.
    // At 953.07 MHz band 16 of range 3 runs at exactly 63 counts (787.5 MHz), one below 4M at M = 16.
    real    ref_period   = 20.0;     // ns
    real    ring_top     = 953.07;    // MHz
    real    ring_gain    = 0.2;      // share of the frequency per volt of v_ctrl
    real    ring_drift   = 1.0;
    real    gap_factor   = 1.0;      // extra factor on every band from gap_band down
    int     gap_band     = 32;
    real    vctrl        = 0.9;
    real    phase        = 0.4;      // ring cycles against the reference, mod 1
    real    held_i;
    real    held_q;
    int     multiplier   = 16;
    int     dead_starts  = 0;        // ring starts that give no oscillation
    int     ring_starts  = 0;
    logic   ring_running;

    localparam real VRST        = 0.9;
    localparam real FD_STEP     = 3.55e-3;
    localparam real PD_STEP     = 0.25e-3;
    localparam real BETA        = 0.23;
    localparam real LINEAR      = 0.08;     // cycles of error before the injector saturates
    localparam real HYSTERESIS  = 0.04;     // Schmitt trip on the normalised held I and Q
    localparam real CK_S_FALL   = 10.0;     // ns after the reference edge

    function automatic real band_mhz();
        return ring_top * (1.2 ** (real'(ring_range) - 3.0)) * (1.012 ** (-real'(band)))
               * ((band >= gap_band) ? gap_factor : 1.0);
    endfunction

    function automatic real ring_mhz();
        return band_mhz() * ring_drift * (1.0 + ring_gain * (vctrl - VRST));
    endfunction

    function automatic real wrap(input real x);
        return x - $floor(x);
    endfunction

    logic   ring_stopped = 1'b0;         // stops a running ring until en_ring next rises

    always @(posedge en_ring) begin
        ring_starts++;
        ring_stopped = 1'b0;
    end

    assign ring_running = en_ring && (ring_starts > dead_starts) && !ring_stopped;

    always begin
        if (ring_running)
            #(4000.0 / ring_mhz()) clk_div = ~clk_div;
        else
            #1 clk_div = 1'b0;
    end

    always #(ref_period / 2.0) clk = ~clk;

    // Error is taken from the nearer stable crossing of I, at 0.25 (falling) or 0.75 (rising).
    function automatic real error_cycles(input real x);
        real e;
        e = wrap(x - 0.25);
        if (e >= 0.5) e = e - 0.5;
        if (e >= 0.25) e = e - 0.5;
        return e;
    endfunction

    int fd_pulses_seen = 0;
    int forced_seen = 0;
    int forced_outside_fd = 0;
    int weight_seen = 0;

    always @(posedge clk) begin
        if ((fd_force_up || fd_force_dn) && !mode_fd) forced_outside_fd++;
        if (dut.fd_weight > weight_seen) weight_seen = dut.fd_weight;
    end

    always @(posedge clk) begin
        logic i_old, q_old, i_new, q_new, up, down;
        real  kick;

        if (ring_running) begin
            phase  = wrap(phase + ring_mhz() * 1e-3 * (ref_period - CK_S_FALL)
                          - multiplier * (ref_period - CK_S_FALL) / ref_period);
            held_i = $cos(2.0 * 3.14159265358979 * phase);
            held_q = $sin(2.0 * 3.14159265358979 * phase);
            kick = error_cycles(phase);
            if (kick > LINEAR) kick = LINEAR;
            if (kick < -LINEAR) kick = -LINEAR;
            phase = wrap(phase - BETA * kick);
        end

        #1.2;
        pd_sign = (held_i > 0.0);

        #(CK_S_FALL - 1.2);
        i_old = i_sign;
        q_old = q_sign;
        i_new = (held_i > HYSTERESIS) ? 1'b1 : (held_i < -HYSTERESIS) ? 1'b0 : i_old;
        q_new = (held_q > HYSTERESIS) ? 1'b1 : (held_q < -HYSTERESIS) ? 1'b0 : q_old;
        i_sign = i_new;
        q_sign = q_new;
        down = !(q_new ^ i_old) && (i_new ^ q_old);
        up   = (q_new ^ i_old) && !(i_new ^ q_old);

        if (ring_running)
            phase = wrap(phase + ring_mhz() * 1e-3 * CK_S_FALL - multiplier * CK_S_FALL / ref_period);

        if (pump_rst) begin
            vctrl = VRST;
        end else begin
            if (mode_fd && up && fd_gate_up)   begin vctrl += FD_STEP; fd_pulses_seen++; end
            if (mode_fd && down && fd_gate_dn) begin vctrl -= FD_STEP; fd_pulses_seen++; end
            if (fd_force_up) begin vctrl += FD_STEP; forced_seen++; end
            if (fd_force_dn) begin vctrl -= FD_STEP; forced_seen++; end
            if (pd_up) vctrl += PD_STEP;
            if (pd_dn) vctrl -= PD_STEP;
        end
        if (vctrl > 1.7) vctrl = 1.7;
        if (vctrl < 0.1) vctrl = 0.1;

        if (vctrl > 1.35) vctrl_high = 1'b1;
        else if (vctrl < 1.25) vctrl_high = 1'b0;
        if (vctrl < 0.45) vctrl_low = 1'b1;
        else if (vctrl > 0.55) vctrl_low = 1'b0;
    end

    // INDEPENDENT EDGE COUNT
    // clk_div edges while the clk-domain window is high, the count the DUT must report.
    int window_edges = 0;
    int window_mismatches = 0;

    always @(posedge dut.counter.window) window_edges = 0;
    always @(posedge clk_div) if (dut.counter.window) window_edges++;

    always @(posedge clk)
        if (dut.counter.done && dut.counter.count != 0 && dut.counter.count != window_edges) begin
            window_mismatches++;
            $display("window count %0d against %0d edges at %0t", dut.counter.count, window_edges, $time);
        end

    // SEARCH TRACE
    int trials = 0;
    int trial_code [0:7];
    int trial_count [0:7];

    always @(posedge clk)
        if (dut.state == 3'd2 && dut.window_done && trials < 8) begin
            trial_code[trials]  = {ring_range, band};
            trial_count[trials] = dut.window_count;
            trials++;
        end

    // LOCK AND STEP TRACE
    real reset_release;
    real lock_time;
    real search_time;
    int  lol_rises = 0;
    int  band_steps = 0;
    int  closest_steps = 1000;
    int  period_index = 0;
    int  last_step_period = -1000;
    logic lol_last = 1'b0;
    logic lock_seen = 1'b0;

    always @(posedge clk) begin
        period_index++;
        if (dut.state == 3'd2 && dut.window_done && dut.trial == 3'd6)
            search_time = $realtime - reset_release;
        if (lock && !lock_seen) begin
            lock_seen = 1'b1;
            lock_time = $realtime - reset_release;
        end
        if (lol && !lol_last) lol_rises++;
        lol_last = lol;
    end

    always @(band)
        if (dut.state == 3'd3 || dut.state == 3'd4) begin
            band_steps++;
            if (period_index - last_step_period < closest_steps)
                closest_steps = period_index - last_step_period;
            last_step_period = period_index;
        end

    // CHECKS
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t", name, $time);
        end
    endtask

    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        @(negedge clk);
        reg_write = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge clk);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] address, output logic [7:0] data);
        @(negedge clk);
        reg_addr = address;
        @(negedge clk);
        data = reg_rdata;
    endtask

    task automatic start_case(input string name, input real period, input real top, input int dead);
        $display("CASE %s", name);
        rst_n = 1'b0;
        ref_period  = period;
        ring_top    = top;
        ring_drift  = 1.0;
        ring_gain   = 0.2;
        gap_factor  = 1.0;
        gap_band    = 32;
        dead_starts = dead;
        ring_starts = 0;
        vctrl       = VRST;
        phase       = 0.4;
        trials      = 0;
        lock_seen   = 1'b0;
        lol_rises   = 0;
        band_steps  = 0;
        closest_steps = 1000;
        window_mismatches = 0;
        fd_pulses_seen = 0;
        forced_seen = 0;
        weight_seen = 0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        reset_release = $realtime;
        repeat (3) @(negedge clk);
    endtask

    task automatic wait_for_lock_in_pd(input int limit);
        int periods;
        periods = 0;
        while (!(lock && !mode_fd) && periods < limit) begin
            @(posedge clk);
            periods++;
        end
        $display("  lock in PD after %0d periods", periods);
    endtask

    task automatic run_periods(input int periods);
        repeat (periods) @(posedge clk);
    endtask

    real final_mhz;

    task automatic show_search();
        final_mhz = band_mhz();
        for (int k = 0; k < trials; k++)
            $display("  trial %0d: range %0d band %0d count %0d", k, trial_code[k] >> 5, trial_code[k] & 31,
                     trial_count[k]);
        $display("  final range %0d band %0d (%.2f MHz at mid v_ctrl), vctrl %.3f V, ring %.2f MHz",
                 ring_range, band, final_mhz, vctrl, ring_mhz());
    endtask

    // Each trial keeps its bit by the rule of its kind, so every trial code and the final code
    // follow from the counts. A final count 2 or more above 4M hands FD the next slower band.
    task automatic check_search_rule();
        int target;
        int range_code;
        int band_code;
        int trial;
        int kept_count;
        bit band_failed;
        bit codes_right;
        target = 4 * multiplier;
        range_code = 0;
        band_code = 0;
        kept_count = 0;
        band_failed = 1'b0;
        codes_right = 1'b1;
        for (int k = 0; k < trials && k < 7; k++) begin
            if (k < 2) begin
                trial = range_code | (1 << (1 - k));
                if (trial_code[k] != (trial << 5 | 27)) codes_right = 1'b0;
                if (trial_count[k] <= target) range_code = trial;
            end else begin
                trial = band_code | (1 << (6 - k));
                if (trial_code[k] != (range_code << 5 | trial)) codes_right = 1'b0;
                if (trial_count[k] >= target) begin
                    band_code = trial;
                    kept_count = trial_count[k];
                end else begin
                    band_failed = 1'b1;
                end
            end
        end
        if (band_failed && kept_count >= target + 2)
            band_code = band_code + 1;
        check(trials == 7, "seven search windows");
        check(codes_right, "trial codes follow the earlier counts");
        check((range_code << 5 | band_code) == {ring_range, band}, "search code follows the counts");
    endtask

    logic [7:0] value;

    initial begin
        // REGISTERS AFTER RESET
        start_case("registers", 20.0, 953.07, 0);
        read_register(3'd0, value);  check(value == 8'd16, "MULTIPLIER reset 16");
        read_register(3'd3, value);  check(value == 8'd16, "PD_THRESHOLD reset 16");
        read_register(3'd7, value);  check(value == 8'd32, "FD_PULSES reset 32");
        read_register(3'd1, value);  check(value == 8'd3, "BETA code 3 at M = 16");
        write_register(3'd0, 8'd40); read_register(3'd0, value); check(value == 8'd16, "M above 16 held at 16");
        write_register(3'd0, 8'd3);  read_register(3'd0, value); check(value == 8'd12, "M below 12 held at 12");
        read_register(3'd1, value);  check(value == 8'd5, "BETA code 5 at M = 12");
        write_register(3'd0, 8'd13); read_register(3'd1, value); check(value == 8'd4, "BETA code 4 at M = 13");
        write_register(3'd1, 8'h86); read_register(3'd1, value); check(value == 8'h86, "BETA override");
        check(beta == 3'd6, "beta output follows the override");
        write_register(3'd3, 8'd200); read_register(3'd3, value); check(value == 8'd31, "PD_THRESHOLD held at 31");
        read_register(3'd5, value);  check(value[2:0] == 3'b000, "STATUS flags low");

        // SEARCH, FD, PD AND LOCK AT M = 16
        multiplier = 16;
        start_case("typical M = 16", 20.0, 953.07, 0);
        run_periods(700);
        show_search();
        check_search_rule();
        check(trial_code[2] == (3 << 5 | 16) && trial_count[2] == 63, "band 16 counts 4M - 1");
        check(ring_range == 2'd3 && (band == 5'd15 || band == 5'd14), "search ends on range 3 band 15 or 14");
        check(final_mhz >= 787.5 && final_mhz <= 800.0 * 1.025, "search ends within -12.5 MHz to one band step");
        check(lock_seen && lock_time < 10000.0, "lock within 10 us of reset release");
        $display("  search ends after %.0f ns, lock after %.0f ns, %0d FD pulses, %0d forced", search_time, lock_time,
                 fd_pulses_seen, forced_seen);
        run_periods(400);
        check(lock && lol_rises == 0, "lock held for 400 periods");
        check(!mode_fd, "PD mode in lock");
        check(window_mismatches == 0, "every count equals the edges in its window");
        read_register(3'd5, value);
        check(value == {3'd4, 5'b00001}, "STATUS reads PD and lock");

        // TEMPERATURE RAMP TO THE UPPER FLAG
        $display("CASE ramp after lock");
        for (int k = 0; k < 1000; k++) begin
            ring_drift = 1.0 - 0.1 * k / 1000.0;
            @(posedge clk);
        end
        run_periods(2000);
        $display("  band %0d, %0d band steps, closest %0d periods apart, vctrl %.3f V, lol rises %0d",
                 band, band_steps, closest_steps, vctrl, lol_rises);
        check(band_steps >= 1 && band < 5'd15, "band stepped faster on the upper flag");
        check(closest_steps >= 32, "at most one band step a count window");
        check(lock && !cal_fail, "lock again after the ramp");

        // SEARCH AT M = 12
        multiplier = 12;
        start_case("M = 12", 20.0, 953.07, 0);
        write_register(3'd0, 8'd12);
        run_periods(700);
        show_search();
        check_search_rule();
        check(lock_seen && lock_time < 10000.0, "lock within 10 us at M = 12");
        $display("  search ends after %.0f ns, lock after %.0f ns", search_time, lock_time);
        check(beta == 3'd5, "beta code 5 at M = 12");
        check(window_mismatches == 0, "every count equals the edges in its window at M = 12");

        // DEAD RING FOR THE FIRST START
        multiplier = 16;
        start_case("dead ring first start", 20.0, 953.07, 1);
        run_periods(900);
        show_search();
        check(ring_starts == 2, "one ring restart");
        check(!ring_fault && lock, "lock after the restart");

        start_case("dead ring", 20.0, 953.07, 100);
        run_periods(300);
        check(ring_starts == 2 && ring_fault && !cal_fail && !lock, "ring_fault after two zero counts");
        check(!en_ring, "ring off after ring_fault");

        // RING STOPS IN LOCK
        start_case("ring stops in lock", 20.0, 953.07, 0);
        run_periods(700);
        check(lock, "lock before the ring stops");
        ring_stopped = 1'b1;
        run_periods(150);
        check(lol && !lock, "lol when the ring stops in lock");
        run_periods(800);
        check(ring_starts == 2 && lock && !ring_fault, "lock again after the restart");

        // HOLD IN FD
        start_case("hold in FD", 20.0, 953.07, 0);
        write_register(3'd4, 8'h02);
        run_periods(700);
        check(lock && mode_fd, "lock held in FD mode with no PD");
        write_register(3'd4, 8'h00);
        run_periods(400);
        $display("  %0d lol rises after the hold was cleared", lol_rises);
        check(lock && !mode_fd, "lock in PD mode once the hold is cleared");

        // RESTART THROUGH CONTROL
        write_register(3'd4, 8'h01);
        run_periods(2);
        check(!lock && !en_ring && dut.state == 3'd0, "restart drops lock and the ring");
        read_register(3'd4, value);
        check(value == 8'h00, "restart bit clears itself");
        wait_for_lock_in_pd(1000);
        check(lock, "lock after the restart");

        // REFERENCE TOO SLOW FOR ANY BAND
        start_case("reference at 20 MHz", 50.0, 953.07, 0);
        run_periods(600);
        show_search();
        check(cal_fail && !lock && !ring_fault, "cal_fail with the ring too fast for every band");

        // BAND OVERRIDE FAR FROM THE TARGET
        start_case("override at band 12 (+30 MHz), 26 forced pulses", 20.0, 953.07, 0);
        write_register(3'd2, 8'h80 | {2'd3, 5'd12});
        write_register(3'd7, 8'd26);
        run_periods(1500);
        $display("  vctrl %.3f V, ring %.2f MHz, %0d FD pulses, %0d forced, lock after %.0f ns",
                 vctrl, ring_mhz(), fd_pulses_seen, forced_seen, lock_time);
        check(trials == 0 && band == 5'd12, "override skips the search");
        check(forced_seen > 0, "forced pulses after a count 2 or more off");
        check(lock, "lock at the override code");

        // SEARCH ENDING FAR FAST
        // Band 15 of range 3 runs 30 MHz fast and every slower band is 5 % lower, so band 16 is 20 MHz slow.
        start_case("search ending 30 MHz fast, slower band 20 MHz slow", 20.0, 830.0 * (1.012 ** 15), 0);
        gap_factor = 0.951;
        gap_band   = 16;
        run_periods(700);
        show_search();
        check_search_rule();
        check(trial_count[6] >= 66, "band 15 counts 4M + 2 or more");
        check(ring_range == 2'd3 && band == 5'd16, "FD starts on the slower band 16");
        check(lock_seen && lock_time < 10000.0, "lock within 10 us from the slower band");
        $display("  search ends after %.0f ns, lock after %.0f ns, %0d FD pulses, %0d forced", search_time, lock_time,
                 fd_pulses_seen, forced_seen);

        // FLAT FINE CURVE
        // A fine gain of 4 % a volt makes each FD step about 0.11 MHz, so the FD weight must rise.
        start_case("override 10 MHz fast on a flat fine curve", 20.0, 810.0 * (1.012 ** 12), 0);
        ring_gain = 0.04;
        write_register(3'd2, 8'h80 | {2'd3, 5'd12});
        write_register(3'd7, 8'd26);
        run_periods(1500);
        $display("  vctrl %.3f V, ring %.2f MHz, %0d FD pulses, %0d extra, weight up to %0d, lock after %.0f ns",
                 vctrl, ring_mhz(), fd_pulses_seen, forced_seen, weight_seen, lock_time);
        check(weight_seen > 0 && forced_seen > 0, "extra FD pulses where the fine curve is flat");
        check(lock && lock_time < 10000.0, "lock within 10 us on the flat fine curve");

        check(forced_outside_fd == 0, "forced and extra pulses only in FD mode");
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "joniq_ctrl_tb failed");
        $finish;
    end

endmodule
