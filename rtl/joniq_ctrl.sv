// Start-up, band search, detector modes, lock detection and registers of the JONIQ synthesizer.

`timescale 1ns/1ps

module joniq_ctrl (
    input  logic       clk,          // reference, 50 MHz
    input  logic       rst_n,        // asynchronous assert, synchronous release inside
    input  logic       clk_div,      // ring divided by 8, asynchronous to clk
    input  logic       i_sign,
    input  logic       q_sign,
    input  logic       pd_sign,
    input  logic       vctrl_high,   // asynchronous, with hysteresis
    input  logic       vctrl_low,
    input  logic       reg_write,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       en_bias,
    output logic       en_ring,
    output logic [1:0] ring_range,
    output logic [4:0] band,
    output logic [2:0] beta,
    output logic       mode_fd,
    output logic       fd_gate_up,
    output logic       fd_gate_dn,
    output logic       fd_force_up,
    output logic       fd_force_dn,
    output logic       pd_up,
    output logic       pd_dn,
    output logic       pump_rst,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       ring_fault
);

    localparam logic [4:0] START_PERIODS   = 5'd15;  // 0.3 us for the bias
    localparam logic [4:0] RESTART_PERIODS = 5'd31;  // ring held off for one window
    localparam logic [4:0] RANGE_TRIAL_BAND = 5'd27;
    localparam logic [5:0] PD_QUIET   = 6'd16;
    localparam logic [5:0] LOCK_QUIET = 6'd32;
    localparam logic [4:0] FAST_PERIODS = 5'd25;   // PD at N = 1 after each acquisition

    typedef enum logic [2:0] {
        START   = 3'd0,
        RESTART = 3'd1,
        SEARCH  = 3'd2,
        FD      = 3'd3,
        PD      = 3'd4,
        FAIL    = 3'd5,
        FAULT   = 3'd6
    } state_t;

    // RESET RELEASE
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // REGISTERS
    logic [4:0] multiplier;
    logic       beta_override;
    logic [2:0] beta_register;
    logic       band_override;
    logic [6:0] band_register;               // range, band
    logic [4:0] pd_threshold;
    logic       hold_fd;
    logic       restart_request;
    logic [7:0] fd_pulses;
    logic [7:0] last_count;
    state_t     state;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            multiplier      <= 5'd16;
            beta_override   <= 1'b0;
            beta_register   <= '0;
            band_override   <= 1'b0;
            band_register   <= '0;
            pd_threshold    <= 5'd16;
            hold_fd         <= 1'b0;
            restart_request <= 1'b0;
            fd_pulses       <= 8'd32;
        end else begin
            restart_request <= 1'b0;
            if (reg_write) begin
                case (reg_addr)
                    3'd0: multiplier <= (reg_wdata < 8'd12) ? 5'd12 :
                                        (reg_wdata > 8'd16) ? 5'd16 : reg_wdata[4:0];
                    3'd1: begin
                        beta_override <= reg_wdata[7];
                        beta_register <= reg_wdata[2:0];
                    end
                    3'd2: begin
                        band_override <= reg_wdata[7];
                        band_register <= reg_wdata[6:0];
                    end
                    3'd3: pd_threshold <= (reg_wdata > 8'd31) ? 5'd31 : reg_wdata[4:0];
                    3'd4: begin
                        restart_request <= reg_wdata[0];
                        hold_fd         <= reg_wdata[1];
                    end
                    3'd7: fd_pulses <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            reg_rdata <= '0;
        else
            case (reg_addr)
                3'd0: reg_rdata <= {3'b000, multiplier};
                3'd1: reg_rdata <= {beta_override, 4'b0000, beta};
                3'd2: reg_rdata <= {band_override, ring_range, band};
                3'd3: reg_rdata <= {3'b000, pd_threshold};
                3'd4: reg_rdata <= {6'b000000, hold_fd, 1'b0};
                3'd5: reg_rdata <= {state, mode_fd, ring_fault, cal_fail, lol, lock};
                3'd6: reg_rdata <= last_count;
                default: reg_rdata <= fd_pulses;
            endcase
    end

    // BETA CODE BY M
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            beta <= 3'd3;
        else if (beta_override)
            beta <= beta_register;
        else if (multiplier >= 5'd15)
            beta <= 3'd3;
        else if (multiplier >= 5'd13)
            beta <= 3'd4;
        else
            beta <= 3'd5;
    end

    // COUNT WINDOW
    logic       window_request;              // first window after the ring starts
    logic       window_enable;
    logic       window_start;
    logic       window_busy;
    logic       window_done;
    logic [7:0] window_count;

    joniq_count counter (
        .clk       (clk),
        .rst_n     (reset_n),
        .div_rst_n (rst_n),
        .clk_div   (clk_div),
        .enable    (window_enable),
        .start     (window_start),
        .busy      (window_busy),
        .done      (window_done),
        .count     (window_count)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            last_count <= '0;
        else if (window_done)
            last_count <= window_count;
    end

    // COUNT AGAINST 4M
    logic [7:0] target;
    logic       count_zero;
    logic       count_low;                   // 2 or more below 4M
    logic       count_high;                  // 2 or more above 4M
    logic       count_reaches;               // at or above 4M
    logic       count_within;                // at or below 4M

    assign target        = {1'b0, multiplier, 2'b00};
    assign count_zero    = (window_count == 8'd0);
    assign count_low     = ({1'b0, window_count} + 9'd2 <= {1'b0, target});
    assign count_high    = (window_count >= target + 8'd2);
    assign count_reaches = (window_count >= target);
    assign count_within  = (window_count <= target);

    // FLAGS AND QUADRANT
    logic       flag_high;
    logic       flag_low;
    logic [1:0] quadrant;                    // taken at the last edge
    logic       quadrant_change;

    joniq_sync high_sync (.clk(clk), .rst_n(reset_n), .d(vctrl_high), .q(flag_high));
    joniq_sync low_sync  (.clk(clk), .rst_n(reset_n), .d(vctrl_low),  .q(flag_low));

    // The signs settle about 10 ns after the edge and are compared at the next one, so they need
    // no synchroniser.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            quadrant <= '0;
        else
            quadrant <= {i_sign, q_sign};
    end

    // In PD and in lock the held I rests at its zero crossing, where its sign is the PD dither and
    // sampled noise can flip it, so only a change of the half-cycle (q_sign) counts there.
    assign quadrant_change = ({i_sign, q_sign} != quadrant)
                           && ((state != PD && !lock) || q_sign != quadrant[0]);

    // FD STEPS
    // The detector's own rule for a single-quadrant step, from the quadrant at the last edge and the
    // signs now. A step against the one before means that the realignment holds the ring at a crossing
    // of I and the FD pulses only swing it about lock.
    logic       step_up;
    logic       step_dn;
    logic [1:0] last_step;                   // 01 up, 10 down, 00 none since FD began
    logic       reversal;

    assign step_dn  = !(q_sign ^ quadrant[1]) && (i_sign ^ quadrant[0]);
    assign step_up  = (q_sign ^ quadrant[1]) && !(i_sign ^ quadrant[0]);
    assign reversal = (step_up && last_step == 2'b10) || (step_dn && last_step == 2'b01);

    // SEQUENCE
    logic [4:0] timer;
    logic       restarted;                   // the one ring restart is used
    logic [2:0] trial;                       // search step, range bits then band bits
    logic       final_known;                 // a kept band trial gave the final count
    logic       final_off_low;
    logic       final_off_high;
    logic       slower_known;                // the band below the final one was counted
    logic       slower_off_low;              // and was 2 or more below 4M
    logic       direction_up;                // count gate, contrary pulses blocked
    logic       direction_dn;
    logic       count_off;                   // last fresh window 2 or more counts off
    logic       count_good;                  // last fresh window within 4M +- 1
    logic       fresh;                       // a window counted after the last band step
    logic       stale;                       // the open window straddles a band step
    logic [7:0] force_left;
    logic       forced_in_window;            // forced pulses during the open window
    logic       fd_step;                     // an FD step that the gates let through
    logic [3:0] gain_timer;                  // periods of the open gain interval
    logic [4:0] steps_now;                   // FD steps in the open gain interval
    logic [4:0] steps_before;                // FD steps in the interval before
    logic       before_clean;                // the interval before was wholly in FD, no forced pulse
    logic [1:0] fd_weight;                   // extra pulses after each FD step
    logic [1:0] extra_left;
    logic       extra_up;
    logic       band_step;
    logic       count_missed;                // a fresh window 2 or more counts off in FD or PD
    logic [5:0] quiet;
    logic [5:0] pd_periods;                  // in PD at N = PD_THRESHOLD, so with no quadrant change
    logic [4:0] fast_left;                   // PD periods left at N = 1
    logic [4:0] pd_limit;
    logic       pd_enable;
    logic       step_wanted;
    logic       step_faster;
    logic [6:0] trial_kept;                  // code with the trial bit dropped when it fails
    logic       trial_keep;

    logic       start_done;
    logic       search_done;
    logic       entering_fd;
    logic       last_trial_kept;
    logic       base_low;
    logic       base_high;
    logic       slower_entry;                // search ended far fast, FD starts one band slower
    logic       entry_known;
    logic       entry_low;
    logic       entry_high;

    assign pd_enable   = (state == PD);
    assign step_wanted = fresh && !band_override && (flag_high || flag_low) && (count_off || lol);
    assign step_faster = flag_high;

    // Range bits are tried at band 27 and kept while the ring is not faster than 4M. Band bits
    // are kept while the ring still reaches 4M, so the search ends on the slowest band that does.
    always_comb begin
        trial_keep = (trial < 3'd2) ? count_within : count_reaches;
        trial_kept = {ring_range, band};
        if (!trial_keep)
            trial_kept[3'd6 - trial] = 1'b0;
    end

    // FD ENTRY
    // The last trial's own count is used when it kept its bit, because final_* are only written
    // at that same edge.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            last_step <= 2'b00;
        else if (state != FD || force_left != 8'd0)
            last_step <= 2'b00;
        else if (step_up)
            last_step <= 2'b01;
        else if (step_dn)
            last_step <= 2'b10;
    end

    assign start_done      = (state == START || state == RESTART)
                             && timer == ((state == START) ? START_PERIODS - 5'd1 : RESTART_PERIODS);
    assign search_done     = (state == SEARCH) && window_done && !count_zero && trial == 3'd6;
    assign entering_fd     = !band_override && search_done
                             || band_override && (start_done || state == SEARCH);
    assign last_trial_kept = search_done && trial_keep;

    // WINDOW CONTROL
    // A search trial opens its window at the edge that sets its code. The first window after the
    // ring starts waits one period for the ring.
    assign window_enable = (state == SEARCH || state == FD || state == PD);
    assign window_start  = window_request
                           || (state == SEARCH && window_done && !count_zero && !band_override)
                           || ((state == FD || state == PD) && (!window_busy || window_done)
                               && !(window_done && !stale && count_zero));
    assign entry_known     = !band_override && (last_trial_kept || final_known);
    assign base_low        = entry_known && (last_trial_kept ? count_low : final_off_low);
    assign base_high       = entry_known && (last_trial_kept ? count_high : final_off_high);

    // The fine curve flattens below vrst, so a search that ends 2 or more counts fast hands FD the
    // next slower band. That band is always the last failed band trial, so its count is already known
    // and no window is spent.
    assign slower_entry    = search_done && base_high && (!trial_keep || slower_known);
    assign entry_low       = slower_entry ? (trial_keep ? slower_off_low : count_low) : base_low;
    assign entry_high      = !slower_entry && base_high;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state          <= START;
            timer          <= '0;
            restarted      <= 1'b0;
            trial          <= '0;
            final_known    <= 1'b0;
            final_off_low  <= 1'b0;
            final_off_high <= 1'b0;
            slower_known   <= 1'b0;
            slower_off_low <= 1'b0;
            direction_up   <= 1'b0;
            direction_dn   <= 1'b0;
            count_off      <= 1'b0;
            count_good     <= 1'b0;
            fresh          <= 1'b0;
            stale          <= 1'b0;
            force_left     <= '0;
            extra_left     <= '0;
            extra_up       <= 1'b0;
            forced_in_window <= 1'b0;
            quiet          <= '0;
            pd_periods     <= '0;
            fast_left      <= FAST_PERIODS;
            window_request <= 1'b0;
            en_bias        <= 1'b0;
            en_ring        <= 1'b0;
            ring_range     <= '0;
            band           <= '0;
            mode_fd        <= 1'b1;
            fd_gate_up     <= 1'b0;
            fd_gate_dn     <= 1'b0;
            fd_force_up    <= 1'b0;
            fd_force_dn    <= 1'b0;
            pump_rst       <= 1'b1;
            lock           <= 1'b0;
            lol            <= 1'b0;
            cal_fail       <= 1'b0;
            ring_fault     <= 1'b0;
        end else begin
            window_request <= 1'b0;
            fd_force_up    <= 1'b0;
            fd_force_dn    <= 1'b0;

            // forced FD pulses, one a period
            if (force_left != 8'd0) begin
                fd_force_up <= direction_up;
                fd_force_dn <= direction_dn;
                force_left  <= force_left - 8'd1;
            end else if (extra_left != 2'd0 && state == FD) begin
                fd_force_up <= extra_up;
                fd_force_dn <= !extra_up;
                extra_left  <= extra_left - 2'd1;
            end
            if (state != FD)
                extra_left <= '0;

            if (state == PD && fast_left != 5'd0)
                fast_left <= fast_left - 5'd1;

            if (state != PD)
                pd_periods <= '0;
            else if (pd_periods != 6'h3f)
                pd_periods <= pd_periods + 6'd1;

            // quiet periods
            if (quadrant_change)
                quiet <= '0;
            else if (quiet != 6'h3f)
                quiet <= quiet + 6'd1;

            case (state)
                START, RESTART: begin
                    en_bias  <= 1'b1;
                    pump_rst <= 1'b1;
                    timer    <= timer + 5'd1;
                    if (start_done) begin
                        en_ring <= 1'b1;
                        timer   <= '0;
                        if (band_override) begin
                            state       <= FD;
                            final_known <= 1'b0;
                        end else begin
                            state          <= SEARCH;
                            trial          <= '0;
                            final_known    <= 1'b0;
                            slower_known   <= 1'b0;
                            ring_range     <= 2'b10;
                            band           <= RANGE_TRIAL_BAND;
                            window_request <= 1'b1;
                        end
                    end
                end

                SEARCH: begin
                    pump_rst <= 1'b1;
                    if (band_override) begin
                        state       <= FD;
                        final_known <= 1'b0;
                    end else if (window_done) begin
                        if (count_zero) begin
                            en_ring <= 1'b0;
                            timer   <= '0;
                            if (restarted) begin
                                state      <= FAULT;
                                ring_fault <= 1'b1;
                            end else begin
                                state     <= RESTART;
                                restarted <= 1'b1;
                            end
                        end else begin
                            if (trial >= 3'd2 && trial_keep) begin
                                final_known    <= 1'b1;
                                final_off_low  <= count_low;
                                final_off_high <= count_high;
                            end
                            if (trial >= 3'd2 && !trial_keep) begin
                                slower_known   <= 1'b1;
                                slower_off_low <= count_low;
                            end
                            {ring_range, band} <= trial_kept;
                            if (slower_entry)
                                band <= trial_kept[4:0] + 5'd1;
                            if (trial == 3'd6) begin
                                state <= FD;
                            end else begin
                                trial          <= trial + 3'd1;
                                if (trial == 3'd1)
                                    band <= 5'b10000;
                                else if (trial == 3'd0)
                                    ring_range[0] <= 1'b1;
                                else
                                    band[3'd5 - trial] <= 1'b1;
                            end
                        end
                    end
                end

                FD, PD: begin
                    pump_rst <= 1'b0;

                    if (window_start)
                        stale <= 1'b0;

                    // A window that saw forced pulses counts a frequency that was still moving, so a
                    // count off in the same direction loads no more of them.
                    if (window_start)
                        forced_in_window <= (force_left != 8'd0);
                    else if (force_left != 8'd0)
                        forced_in_window <= 1'b1;

                    // extra pulses follow each FD step where the fine curve is flat
                    if (fd_step && fd_weight != 2'd0 && force_left == 8'd0) begin
                        extra_left <= fd_weight;
                        extra_up   <= step_up;
                    end

                    // quadrant change ends lock and PD
                    if (quadrant_change) begin
                        state   <= FD;
                        mode_fd <= 1'b1;
                        if (lock) begin
                            lock <= 1'b0;
                            lol  <= 1'b1;
                        end
                    end

                    // PD and lock on quiet periods
                    if (!quadrant_change && count_good && force_left == 8'd0 && extra_left == 2'd0
                        && !(window_done && !stale)) begin
                        if (state == FD && !hold_fd && quiet >= PD_QUIET - 6'd1) begin
                            state   <= PD;
                            mode_fd <= 1'b0;
                        end
                        if (!lock && (state == PD ? pd_periods >= LOCK_QUIET - 6'd1
                                                  : hold_fd && quiet >= LOCK_QUIET - 6'd1)) begin
                            lock <= 1'b1;
                            lol  <= 1'b0;
                        end
                    end
                    // FD swinging about lock hands over to PD, whose steps are 30 times finer
                    if (state == FD && !hold_fd && reversal && count_good && force_left == 8'd0
                        && extra_left == 2'd0 && !(window_done && !stale)) begin
                        state   <= PD;
                        mode_fd <= 1'b0;
                    end
                    if (state == PD && hold_fd) begin
                        state   <= FD;
                        mode_fd <= 1'b1;
                    end

                    // count gate
                    if (window_done && !stale) begin
                        fresh <= 1'b1;
                        if (count_zero) begin
                            en_ring  <= 1'b0;
                            timer    <= '0;
                            mode_fd  <= 1'b1;
                            pump_rst <= 1'b1;
                            lock     <= 1'b0;
                            lol      <= lol || lock;
                            fd_gate_up <= 1'b0;
                            fd_gate_dn <= 1'b0;
                            force_left <= '0;
                            if (restarted) begin
                                state      <= FAULT;
                                ring_fault <= 1'b1;
                            end else begin
                                state     <= RESTART;
                                restarted <= 1'b1;
                            end
                        end else if (count_low || count_high) begin
                            direction_up <= count_low;
                            direction_dn <= count_high;
                            fd_gate_up   <= count_low;
                            fd_gate_dn   <= count_high;
                            if (!forced_in_window || direction_up != count_low) begin
                                force_left       <= fd_pulses;
                                forced_in_window <= 1'b1;
                            end
                            fast_left    <= FAST_PERIODS;
                            count_off    <= 1'b1;
                            count_good   <= 1'b0;
                            state        <= FD;
                            mode_fd      <= 1'b1;
                            if (lock) begin
                                lock <= 1'b0;
                                lol  <= 1'b1;
                            end
                        end else begin
                            direction_up <= 1'b0;
                            direction_dn <= 1'b0;
                            fd_gate_up   <= 1'b1;
                            fd_gate_dn   <= 1'b1;
                            count_off    <= 1'b0;
                            count_good   <= 1'b1;
                        end
                    end

                    // band step on a rail flag
                    if (step_wanted && !(window_done && !stale)) begin
                        fresh        <= 1'b0;
                        stale        <= 1'b1;
                        quiet        <= '0;
                        fast_left    <= FAST_PERIODS;
                        force_left   <= '0;
                        direction_up <= 1'b0;
                        direction_dn <= 1'b0;
                        fd_gate_up   <= 1'b1;
                        fd_gate_dn   <= 1'b1;
                        count_good   <= 1'b0;
                        state        <= FD;
                        mode_fd      <= 1'b1;
                        if (step_faster ? (band == 5'd0) : (band == 5'd31)) begin
                            state    <= FAIL;
                            cal_fail <= 1'b1;
                            lock     <= 1'b0;
                            pump_rst <= 1'b1;
                            fd_gate_up <= 1'b0;
                            fd_gate_dn <= 1'b0;
                        end else begin
                            band     <= step_faster ? band - 5'd1 : band + 5'd1;
                            pump_rst <= 1'b1;
                        end
                    end
                end

                default: begin
                    pump_rst   <= 1'b1;
                    mode_fd    <= 1'b1;
                    fd_gate_up <= 1'b0;
                    fd_gate_dn <= 1'b0;
                    force_left <= '0;
                    lock       <= 1'b0;
                end
            endcase

            // FD entry with v_ctrl at vrst for this period
            if (entering_fd) begin
                pump_rst     <= 1'b1;
                mode_fd      <= 1'b1;
                quiet        <= '0;
                fast_left    <= FAST_PERIODS;
                fresh        <= 1'b1;
                stale        <= (state == SEARCH) && window_busy && !search_done;
                count_off    <= entry_low || entry_high;
                count_good   <= entry_known && !entry_low && !entry_high;
                direction_up <= entry_low;
                direction_dn <= entry_high;
                fd_gate_up   <= !entry_high;
                fd_gate_dn   <= !entry_low;
                force_left   <= (entry_low || entry_high) ? fd_pulses : 8'd0;
                forced_in_window <= entry_low || entry_high;
            end

            if (band_override)
                {ring_range, band} <= band_register;

            // restart of the sequence
            if (restart_request) begin
                state       <= START;
                timer       <= '0;
                restarted   <= 1'b0;
                en_ring     <= 1'b0;
                pump_rst    <= 1'b1;
                mode_fd     <= 1'b1;
                fd_gate_up  <= 1'b0;
                fd_gate_dn  <= 1'b0;
                force_left  <= '0;
                lock        <= 1'b0;
                lol         <= 1'b0;
                cal_fail    <= 1'b0;
                ring_fault  <= 1'b0;
            end
        end
    end

    // FD GAIN
    // One FD step a period is a ring f_ref / 4 off, so the steps in an interval of 16 periods
    // measure the offset, and their fall from one interval to the next shows what each pulse moves
    // the ring. The fall is slow where the fine curve is flat, and each step then gets up to three
    // extra pulses. An interval counts only when it holds no forced pulse, and the weight starts at
    // none at FD entry, at a band step and at a count 2 or more off in PD.
    // Before lock the weight is kept through PD and back into FD. PD moves v_ctrl too little to change
    // the gain there, and a ring handed over just beyond the realignment's capture on a flat curve
    // slips back into FD, where one step must then carry it into the capture.
    assign fd_step      = (state == FD) && (step_up && fd_gate_up || step_dn && fd_gate_dn);
    assign band_step    = (state == FD || state == PD) && step_wanted && !(window_done && !stale);
    assign count_missed = (state == FD || state == PD) && window_done && !stale && (count_low || count_high);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            gain_timer   <= '0;
            steps_now    <= '0;
            steps_before <= '0;
            before_clean <= 1'b0;
            fd_weight    <= '0;
        end else if (state != FD || entering_fd || band_step || force_left != 8'd0) begin
            gain_timer   <= '0;
            steps_now    <= '0;
            before_clean <= 1'b0;
            if (!(state == FD || state == PD) || entering_fd || band_step || count_missed || lock)
                fd_weight <= '0;
        end else begin
            gain_timer <= gain_timer + 4'd1;
            if (fd_step && steps_now != 5'd31)
                steps_now <= steps_now + 5'd1;

            if (gain_timer == 4'd15) begin
                steps_now    <= '0;
                steps_before <= steps_now;
                before_clean <= 1'b1;
                if (before_clean && steps_before >= 5'd3) begin
                    if (steps_now * 5 > steps_before * 3 && fd_weight != 2'd3)
                        fd_weight <= fd_weight + 2'd1;
                    else if (steps_now * 10 < steps_before * 3 && fd_weight != 2'd0)
                        fd_weight <= fd_weight - 2'd1;
                end
            end
        end
    end

    // PD PATH
    // N = 1 is held here rather than in pd_filter, because pd_filter arms it again at every PD
    // entry and a quadrant change in PD would then bring back the pulses that caused it.
    assign pd_limit = (fast_left != 5'd0) ? 5'd1 : pd_threshold;

    pd_filter #(.FAST_PERIODS(5'd0)) pd_path (
        .clk       (clk),
        .rst_n     (reset_n),
        .enable    (pd_enable),
        .pd_sign   (pd_sign),
        .q_sign    (q_sign),
        .threshold (pd_limit),
        .pd_up     (pd_up),
        .pd_dn     (pd_dn)
    );

endmodule
