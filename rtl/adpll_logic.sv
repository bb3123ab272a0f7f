`timescale 1ns / 1ps

module adpll_logic #(
    parameter logic [4:0] REPLICA_BAND = 5'd30,
    parameter logic [4:0] DEFAULT_STEP = 5'd9,
    parameter logic [7:0] DEFAULT_FINE_STEP = 8'd59
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        fb,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [30:0] coarse_t,
    output logic [4:0]  fine,
    output logic        code_load,
    output logic        dco_en,
    output logic        rep_en,
    output logic [4:0]  rep_fine,
    output logic        cal_mode,
    output logic        pd_clear,
    output logic [4:0]  n_sel,
    output logic        div_rst,
    output logic        out_en,
    output logic        locked
);

    localparam logic [3:0] ADDR_N            = 4'h0;
    localparam logic [3:0] ADDR_KP           = 4'h1;
    localparam logic [3:0] ADDR_KI           = 4'h2;
    localparam logic [3:0] ADDR_STEP_MARGIN  = 4'h3;
    localparam logic [3:0] ADDR_DEFAULT_STEP = 4'h4;
    localparam logic [3:0] ADDR_PRESET       = 4'h5;
    localparam logic [3:0] ADDR_CONTROL      = 4'h6;
    localparam logic [3:0] ADDR_STATUS       = 4'h7;
    localparam logic [3:0] ADDR_X            = 4'h8;
    localparam logic [3:0] ADDR_Y            = 4'h9;
    localparam logic [3:0] ADDR_STEP         = 4'ha;
    localparam logic [3:0] ADDR_CODE         = 4'hb;
    localparam logic [3:0] ADDR_BAND         = 4'hc;
    localparam logic [3:0] ADDR_FINE         = 4'hd;
    localparam logic [3:0] ADDR_GEAR         = 4'he;
    localparam logic [3:0] ADDR_FINE_STEP    = 4'hf;

    localparam logic [1:0] CALIBRATE = 2'd0;
    localparam logic [1:0] ACQUIRE   = 2'd1;
    localparam logic [1:0] PRESET    = 2'd2;
    localparam logic [1:0] TRACK     = 2'd3;

    // trial steps, counted in reference edges from the stop
    localparam logic [3:0] TICK_STOP       = 4'd0;
    localparam logic [3:0] TICK_CLEAR      = 4'd1;
    localparam logic [3:0] TICK_CODE       = 4'd2;
    localparam logic [3:0] TICK_RUN        = 4'd3;
    localparam logic [3:0] TICK_PRESET_END = 4'd4;
    localparam logic [3:0] TICK_CAL_READ   = 4'd5;
    localparam logic [3:0] TICK_ACQ_SAMPLE = 4'd11;
    localparam logic [3:0] TICK_ACQ_END    = 4'd13;

    localparam logic [3:0] GEAR_KP     = 4'd4;
    localparam logic [4:0] GEAR_KI     = 5'd8;
    localparam logic [5:0] GEAR_CYCLES = 6'd16;

    // loss of lock evidence; phase in units of 1/64 ps, like the fine step register
    localparam logic [4:0]  LOSS_RUN_MIN   = 5'd16;
    localparam logic [13:0] LOSS_RUN_PHASE = 14'd9600;
    localparam logic [4:0]  LOCK_RUN       = 5'd8;
    localparam logic [4:0]  LIMIT_CYCLES   = 5'd16;
    localparam logic [5:0]  WINDOW_EDGES   = 6'd32;

    localparam logic [9:0] SAR_START = 10'h200;

    // reset release
    logic rst_sync_n;

    sync2 reset_sync (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(rst_sync_n));

    // detector and fb window sampling
    logic early_fall;
    logic early_sync;
    logic window_clear;
    logic window_full;
    logic window_full_sync;

    always_ff @(negedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            early_fall <= 1'b0;
        else
            early_fall <= early;
    end

    sync2 early_sampler (.clk(ref_clk), .rst_n(rst_sync_n), .d(early), .q(early_sync));

    // window_clear is released only while the divider holds fb low, so the fb domain needs no
    // synchroniser for it
    fb_window window (.fb(fb), .clear(window_clear), .full(window_full));

    sync2 window_sampler (.clk(ref_clk), .rst_n(rst_sync_n), .d(window_full), .q(window_full_sync));

    // fb count for the lock detector
    logic [5:0] fb_gray;
    logic [5:0] fb_gray_meta;
    logic [5:0] fb_gray_sampled;
    logic [5:0] fb_count_seen;

    fb_count fb_counter (.fb(fb), .rst_n(rst_sync_n), .gray(fb_gray));

    // sampled on the falling edge, half a period from the fb edges of a locked loop, so that a
    // locked count is exact; the Gray word keeps any other sample within one edge
    always_ff @(negedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            fb_gray_meta <= '0;
            fb_gray_sampled <= '0;
        end else begin
            fb_gray_meta <= fb_gray;
            fb_gray_sampled <= fb_gray_meta;
        end
    end

    always_comb
        for (int index = 0; index < 6; index++)
            fb_count_seen[index] = ^(fb_gray_sampled >> index);

    // registers
    logic [4:0] n_ratio;
    logic [3:0] kp;
    logic [2:0] ki_shift;
    logic [4:0] step_margin;
    logic [4:0] default_step;
    // the loop's state to track from: fine code, band and the integral's fraction
    logic [13:0] preset;
    logic       preset_mode;
    logic       hold;
    logic       cal_done;
    logic       cal_failed;
    logic       cal_due;
    logic       loss_seen;
    logic [4:0] cal_x;
    logic [4:0] cal_y;
    logic [4:0] cal_step;
    // the last calibration that completed, which a write of N during a later one goes back to
    logic       last_done;
    logic       last_failed;
    logic [4:0] last_x;
    logic [4:0] last_y;
    logic [4:0] step;
    logic [5:0] gear_length;
    logic [7:0] fine_step;
    logic [2:0] loss_cause;

    logic       write_n;
    logic [4:0] n_written;
    logic       n_changes;
    logic       write_control;
    logic       write_preset;
    logic       write_status;

    assign write_n = reg_we && reg_addr == ADDR_N;
    assign n_written = reg_wdata < 16'd8 ? 5'd8 : reg_wdata > 16'd16 ? 5'd16 : reg_wdata[4:0];
    assign n_changes = write_n && n_written != n_ratio;
    assign write_control = reg_we && reg_addr == ADDR_CONTROL;
    assign write_preset = reg_we && reg_addr == ADDR_PRESET;
    assign write_status = reg_we && reg_addr == ADDR_STATUS;

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            n_ratio <= 5'd16;
            kp <= 4'd1;
            ki_shift <= 3'd4;
            step_margin <= 5'd1;
            default_step <= DEFAULT_STEP;
            preset <= '0;
            preset_mode <= 1'b0;
            hold <= 1'b0;
            gear_length <= GEAR_CYCLES;
            fine_step <= DEFAULT_FINE_STEP;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_N:            n_ratio <= n_written;
                ADDR_KP:           kp <= reg_wdata[3:0];
                ADDR_KI:           ki_shift <= reg_wdata[2:0];
                ADDR_STEP_MARGIN:  step_margin <= reg_wdata[4:0];
                ADDR_DEFAULT_STEP: default_step <= reg_wdata[4:0];
                ADDR_PRESET:       preset <= reg_wdata[13:0];
                ADDR_GEAR:         gear_length <= reg_wdata[5:0];
                ADDR_FINE_STEP:    fine_step <= reg_wdata[7:0];
                ADDR_CONTROL: begin
                    preset_mode <= reg_wdata[1];
                    hold <= reg_wdata[2];
                end
                default: ;
            endcase
        end
    end

    // sequencer state
    logic [1:0] state;
    logic [3:0] tick;
    logic       pending;
    logic       second_pass;
    logic [1:0] votes;
    logic       first_vote;
    logic [9:0] sar_word;
    logic [9:0] sar_mask;
    logic [5:0] gear_left;
    logic       gear_on;

    // lock detector state
    logic        last_up;
    logic        have_last;
    logic [4:0]  run_length;
    logic [11:0] run_phase;
    logic [4:0]  limit_count;
    logic [5:0]  good_count;
    logic        window_open;
    logic [4:0]  window_cycles;
    logic [5:0]  window_start;

    logic        tracking;
    logic        loss;
    logic        same;
    logic [3:0]  active_kp;
    logic [11:0] slew;
    logic [10:0] run_limit;
    logic [12:0] run_phase_sum;
    logic [4:0]  run_length_next;
    logic [11:0] run_phase_next;
    logic        pushing;
    logic [4:0]  limit_count_next;
    logic        run_loss;
    logic        limit_loss;
    logic        count_loss;
    logic        lock_spoiled;
    logic        window_end;
    logic [5:0]  window_edges;
    logic        code_at_top;
    logic        code_at_bottom;

    assign tracking = state == TRACK && !hold;
    assign same = have_last && !early_fall == last_up;

    // a run of equal decisions, with the phase it has slewed at N Kp Tf a decision; the sum leaves
    // out N and is compared with 150 ps / N from a table, which saves a multiplier
    assign active_kp = gear_on ? GEAR_KP : kp;
    assign slew = {8'd0, active_kp} * {4'd0, fine_step};
    assign run_phase_sum = {1'b0, run_phase} + {1'b0, slew};

    always_comb
        case (n_sel)
            5'd8:    run_limit = 11'(LOSS_RUN_PHASE / 14'd8);
            5'd9:    run_limit = 11'(LOSS_RUN_PHASE / 14'd9);
            5'd10:   run_limit = 11'(LOSS_RUN_PHASE / 14'd10);
            5'd11:   run_limit = 11'(LOSS_RUN_PHASE / 14'd11);
            5'd12:   run_limit = 11'(LOSS_RUN_PHASE / 14'd12);
            5'd13:   run_limit = 11'(LOSS_RUN_PHASE / 14'd13);
            5'd14:   run_limit = 11'(LOSS_RUN_PHASE / 14'd14);
            5'd15:   run_limit = 11'(LOSS_RUN_PHASE / 14'd15);
            default: run_limit = 11'(LOSS_RUN_PHASE / 14'd16);
        endcase

    assign run_length_next = !same ? 5'd1 : run_length == 5'd31 ? run_length : run_length + 5'd1;
    assign run_phase_next = !same ? slew : run_phase_sum[12] ? 12'hfff : run_phase_sum[11:0];
    assign run_loss = run_length_next > LOSS_RUN_MIN && run_phase_next > {1'b0, run_limit};

    // the integral path at an end of the word, with decisions pushing past it
    assign pushing = early_fall ? code_at_bottom : code_at_top;
    assign limit_count_next = !pushing ? 5'd0 : limit_count == LIMIT_CYCLES ? limit_count : limit_count + 5'd1;
    assign limit_loss = limit_count_next == LIMIT_CYCLES;

    // fb edges against reference cycles over each window
    assign window_end = window_open && window_cycles == 5'd31;
    assign window_edges = fb_count_seen - window_start;
    assign count_loss = window_end && window_edges != WINDOW_EDGES;

    assign lock_spoiled = run_length_next >= LOCK_RUN || limit_loss || count_loss;
    assign loss = tracking && locked && (run_loss || limit_loss || count_loss);

    // restart requests, a calibration request first
    logic       restart;
    logic [1:0] restart_state;
    logic       cal_request;
    logic       preset_request;
    logic       cal_valid;
    logic       cal_abort;

    assign cal_request = write_control && reg_wdata[0];
    assign preset_request = reg_wdata[1];
    assign cal_valid = last_done && !last_failed;
    // a new N ends a calibration only once one has completed; the start-up calibration runs on, since the
    // default Step would leave the crossings non-monotone
    assign cal_abort = n_changes && state == CALIBRATE && last_done;

    always_comb begin
        restart = 1'b1;
        restart_state = preset_mode ? PRESET : ACQUIRE;
        if (cal_request)
            restart_state = CALIBRATE;
        else if (write_control && preset_request != preset_mode)
            restart_state = preset_request ? PRESET : cal_done ? ACQUIRE : CALIBRATE;
        // a write that leaves N as it is restarts nothing
        else if (n_changes || (write_preset && preset_mode))
            restart = state != CALIBRATE || cal_abort;
        else
            restart = loss;
    end

    // calibration search
    logic       cal_finish;
    logic       cal_fail;
    logic [4:0] cal_x_next;
    logic [4:0] cal_y_next;
    logic       second_pass_next;
    logic [5:0] margin_sum;
    logic       decided;

    // each code is decided by two of three trials, and a third trial runs only when the first two
    // differ; noise can flip a single trial next to the boundary, and a false end and a false
    // continue are about as likely, so every code gets the vote and not only an ending one
    assign decided = pending && (votes == 2'd2 || (votes == 2'd1 && early_sync == first_vote));

    always_comb begin
        cal_finish = 1'b0;
        cal_fail = 1'b0;
        cal_x_next = cal_x;
        cal_y_next = cal_y;
        second_pass_next = second_pass;
        if (decided) begin
            if (!second_pass) begin
                if (early_sync) begin
                    cal_fail = cal_x == 5'd0;
                    second_pass_next = 1'b1;
                    cal_y_next = 5'd0;
                end else if (cal_x == 5'd31) begin
                    cal_fail = 1'b1;
                end else begin
                    cal_x_next = cal_x + 5'd1;
                end
            end else begin
                if (!early_sync) begin
                    cal_fail = cal_y == 5'd0;
                    cal_finish = 1'b1;
                end else if (cal_y == 5'd31) begin
                    cal_fail = 1'b1;
                end else begin
                    cal_y_next = cal_y + 5'd1;
                end
            end
        end
    end

    logic [4:0] cal_step_next;

    assign margin_sum = {1'b0, cal_y} + {1'b0, step_margin};
    assign cal_step_next = margin_sum > 6'd31 ? 5'd31 : margin_sum[4:0];

    // band search, band bits first
    logic       window_fast;
    logic [9:0] sar_resolved;
    logic [9:0] sar_mask_next;
    logic [9:0] sar_trial;
    logic [4:0] trial_band;
    logic [4:0] trial_fine;
    logic [4:0] final_band;
    logic [4:0] final_fine;

    assign window_fast = window_full_sync;
    assign sar_resolved = window_fast ? sar_word & ~sar_mask : sar_word;
    assign sar_mask_next = sar_mask >> 1;
    assign sar_trial = pending ? sar_resolved | sar_mask_next : sar_word;
    assign trial_band = sar_trial[9:5];
    assign trial_fine = sar_trial[4:0];
    assign final_band = sar_resolved[9:5];
    assign final_fine = sar_resolved[4:0];

    // code control
    logic       word_load;
    logic [4:0] word_load_band;
    logic [4:0] word_load_fine;
    logic [3:0] word_load_fraction;
    logic       code_update;
    logic       code_up;
    logic [3:0] code_kp;
    logic [4:0] code_ki;
    logic [4:0] band;
    logic [9:0] code;
    logic [4:0] ki;

    assign ki = ki_shift > 3'd4 ? 5'd0 : 5'd16 >> ki_shift;

    always_comb begin
        word_load = 1'b0;
        word_load_band = '0;
        word_load_fine = '0;
        // a loaded word sits mid-way between its integral steps, except a preset, which carries its fraction
        word_load_fraction = 4'b1000;
        code_update = 1'b0;
        code_up = !early;
        code_kp = active_kp;
        code_ki = gear_on ? GEAR_KI : ki;
        case (state)
            CALIBRATE:
                if (tick == TICK_CODE && !cal_fail && !cal_finish) begin
                    word_load = 1'b1;
                    word_load_band = second_pass_next ? REPLICA_BAND + 5'd1 : REPLICA_BAND;
                    word_load_fine = second_pass_next ? cal_y_next : 5'd31;
                end
            ACQUIRE:
                if (tick == TICK_CODE) begin
                    word_load = 1'b1;
                    word_load_band = trial_band;
                    word_load_fine = trial_fine;
                end else if (tick == TICK_ACQ_END) begin
                    word_load = 1'b1;
                    word_load_band = final_band;
                    word_load_fine = final_fine;
                end
            PRESET:
                if (tick == TICK_CLEAR) begin
                    word_load = 1'b1;
                    word_load_band = preset[9:5];
                    word_load_fine = preset[4:0];
                    word_load_fraction = preset[13:10];
                end
            TRACK:
                code_update = !hold;
            default: ;
        endcase
    end

    code_filter filter (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .load(word_load), .load_band(word_load_band), .load_fine(word_load_fine),
        .load_fraction(word_load_fraction),
        .update(code_update), .up(code_up), .kp(code_kp), .ki(code_ki), .step(step),
        .band(band), .fine(fine), .coarse_t(coarse_t), .request(code_load), .code(code),
        .at_top(code_at_top), .at_bottom(code_at_bottom)
    );

    // sequencer
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state <= CALIBRATE;
            tick <= TICK_STOP;
            pending <= 1'b0;
            second_pass <= 1'b0;
            votes <= '0;
            first_vote <= 1'b0;
            cal_x <= '0;
            cal_y <= '0;
            cal_step <= DEFAULT_STEP;
            cal_done <= 1'b0;
            cal_failed <= 1'b0;
            cal_due <= 1'b0;
            last_done <= 1'b0;
            last_failed <= 1'b0;
            last_x <= '0;
            last_y <= '0;
            step <= DEFAULT_STEP;
            sar_word <= SAR_START;
            sar_mask <= SAR_START;
            dco_en <= 1'b0;
            rep_en <= 1'b0;
            rep_fine <= '0;
            cal_mode <= 1'b0;
            pd_clear <= 1'b1;
            n_sel <= 5'd16;
            div_rst <= 1'b1;
            window_clear <= 1'b1;
        end else if (restart) begin
            state <= restart_state;
            tick <= TICK_STOP;
            pending <= 1'b0;
            second_pass <= 1'b0;
            votes <= '0;
            sar_word <= SAR_START;
            sar_mask <= SAR_START;
            if (restart_state == CALIBRATE) begin
                cal_x <= '0;
                cal_y <= '0;
                cal_done <= 1'b0;
                cal_failed <= 1'b0;
            end else begin
                step <= restart_state == ACQUIRE && cal_valid ? cal_step : default_step;
            end
            if (cal_abort) begin
                cal_x <= last_x;
                cal_y <= last_y;
                cal_done <= 1'b1;
                cal_failed <= last_failed;
                cal_due <= 1'b1;
                rep_fine <= '0;
            end
        end else begin
            if (state != TRACK)
                tick <= tick + 4'd1;

            // every trial opens with a stop and then a clear
            if (state != TRACK && tick == TICK_STOP) begin
                dco_en <= 1'b0;
                rep_en <= 1'b0;
                div_rst <= 1'b1;
            end
            if (state != TRACK && tick == TICK_CLEAR) begin
                pd_clear <= 1'b1;
                window_clear <= 1'b1;
                cal_mode <= state == CALIBRATE;
                n_sel <= state == CALIBRATE ? 5'd16 : n_ratio;
            end

            case (state)
                CALIBRATE:
                    case (tick)
                        TICK_CODE: begin
                            pending <= 1'b1;
                            if (decided || !pending) begin
                                votes <= '0;
                            end else begin
                                votes <= votes + 2'd1;
                                if (votes == 2'd0)
                                    first_vote <= early_sync;
                            end
                            second_pass <= second_pass_next;
                            cal_x <= cal_x_next;
                            cal_y <= cal_y_next;
                            if (cal_fail || cal_finish) begin
                                cal_done <= 1'b1;
                                cal_failed <= cal_fail;
                                cal_due <= 1'b0;
                                last_done <= 1'b1;
                                last_failed <= cal_fail;
                                last_x <= cal_x_next;
                                last_y <= cal_y_next;
                                if (!cal_fail)
                                    cal_step <= cal_step_next;
                                step <= preset_mode || cal_fail ? default_step : cal_step_next;
                                rep_fine <= '0;
                                state <= preset_mode ? PRESET : ACQUIRE;
                                tick <= TICK_CLEAR;
                                pending <= 1'b0;
                            end else begin
                                rep_fine <= cal_x_next;
                                div_rst <= 1'b0;
                            end
                        end
                        TICK_RUN: begin
                            dco_en <= 1'b1;
                            rep_en <= 1'b1;
                            pd_clear <= 1'b0;
                        end
                        TICK_CAL_READ: begin
                            dco_en <= 1'b0;
                            rep_en <= 1'b0;
                            div_rst <= 1'b1;
                            tick <= TICK_CLEAR;
                        end
                        default: ;
                    endcase

                ACQUIRE:
                    case (tick)
                        TICK_CODE: begin
                            div_rst <= 1'b0;
                            window_clear <= 1'b0;
                            pending <= 1'b1;
                            if (pending) begin
                                sar_word <= sar_trial;
                                sar_mask <= sar_mask_next;
                            end
                        end
                        TICK_RUN: begin
                            dco_en <= 1'b1;
                            pd_clear <= 1'b0;
                        end
                        // the last trial keeps running and hands its divider phase to the loop
                        TICK_ACQ_SAMPLE:
                            if (!sar_mask[0]) begin
                                dco_en <= 1'b0;
                                div_rst <= 1'b1;
                                tick <= TICK_CLEAR;
                            end
                        TICK_ACQ_END:
                            state <= TRACK;
                        default: ;
                    endcase

                PRESET:
                    case (tick)
                        TICK_CODE:
                            div_rst <= 1'b0;
                        TICK_RUN: begin
                            dco_en <= 1'b1;
                            pd_clear <= 1'b0;
                        end
                        TICK_PRESET_END:
                            state <= TRACK;
                        default: ;
                    endcase

                default: ;
            endcase
        end
    end

    // lock detection and gear shift
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            last_up <= 1'b0;
            have_last <= 1'b0;
            run_length <= '0;
            run_phase <= '0;
            limit_count <= '0;
            good_count <= '0;
            window_open <= 1'b0;
            window_cycles <= '0;
            window_start <= '0;
            locked <= 1'b0;
            out_en <= 1'b0;
            gear_left <= '0;
            gear_on <= 1'b0;
        end else if (restart || state != TRACK) begin
            have_last <= 1'b0;
            run_length <= '0;
            run_phase <= '0;
            limit_count <= '0;
            good_count <= '0;
            window_open <= 1'b0;
            window_cycles <= '0;
            locked <= 1'b0;
            out_en <= 1'b0;
            gear_left <= state == ACQUIRE || state == PRESET ? gear_length : 6'd0;
            gear_on <= (state == ACQUIRE || state == PRESET) && gear_length != 6'd0;
        end else begin
            out_en <= locked;
            if (!hold) begin
                last_up <= !early_fall;
                have_last <= 1'b1;
                run_length <= run_length_next;
                run_phase <= run_phase_next;
                limit_count <= limit_count_next;
                window_open <= 1'b1;
                window_cycles <= window_open ? window_cycles + 5'd1 : 5'd0;
                if (!window_open || window_end)
                    window_start <= fb_count_seen;
                // the gear flag is a register of its own, so the code filter's half-cycle path
                // starts at a flop and not at the count
                if (gear_left != 6'd0)
                    gear_left <= gear_left - 6'd1;
                gear_on <= gear_left > 6'd1;
                if (lock_spoiled)
                    good_count <= '0;
                else if (good_count != 6'd32)
                    good_count <= good_count + 6'd1;
                // a gear shift longer than the count holds lock off until it ends
                if (!lock_spoiled && good_count >= 6'd31 && !gear_on)
                    locked <= 1'b1;
            end else begin
                window_open <= 1'b0;
            end
        end
    end

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            loss_seen <= 1'b0;
            loss_cause <= '0;
        end else if (loss) begin
            loss_seen <= 1'b1;
            loss_cause <= {count_loss, limit_loss, run_loss};
        end else if (write_status && reg_wdata[3]) begin
            loss_seen <= 1'b0;
            loss_cause <= '0;
        end
    end

    // register read, combinational
    always_comb begin
        case (reg_addr)
            ADDR_N:            reg_rdata = {11'd0, n_ratio};
            ADDR_KP:           reg_rdata = {12'd0, kp};
            ADDR_KI:           reg_rdata = {13'd0, ki_shift};
            ADDR_STEP_MARGIN:  reg_rdata = {11'd0, step_margin};
            ADDR_DEFAULT_STEP: reg_rdata = {11'd0, default_step};
            ADDR_PRESET:       reg_rdata = {2'd0, preset};
            ADDR_CONTROL:      reg_rdata = {13'd0, hold, preset_mode, 1'b0};
            ADDR_STATUS:       reg_rdata = {5'd0, cal_due, loss_cause, limit_count == LIMIT_CYCLES, state, loss_seen,
                                            locked, cal_failed, cal_done};
            ADDR_X:            reg_rdata = {11'd0, cal_x};
            ADDR_Y:            reg_rdata = {11'd0, cal_y};
            ADDR_STEP:         reg_rdata = {11'd0, step};
            ADDR_CODE:         reg_rdata = {6'd0, code};
            ADDR_BAND:         reg_rdata = {11'd0, band};
            ADDR_FINE:         reg_rdata = {11'd0, fine};
            ADDR_GEAR:         reg_rdata = {10'd0, gear_length};
            ADDR_FINE_STEP:    reg_rdata = {8'd0, fine_step};
        endcase
    end

endmodule
