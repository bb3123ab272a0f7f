`timescale 1ns / 1ps

module adpll_logic #(
    parameter logic [4:0] REPLICA_BAND = 5'd30,
    parameter logic [4:0] DEFAULT_STEP = 5'd9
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
    localparam logic [3:0] ADDR_PRESET_CODE  = 4'h5;
    localparam logic [3:0] ADDR_CONTROL      = 4'h6;
    localparam logic [3:0] ADDR_STATUS       = 4'h7;
    localparam logic [3:0] ADDR_X            = 4'h8;
    localparam logic [3:0] ADDR_Y            = 4'h9;
    localparam logic [3:0] ADDR_STEP         = 4'ha;
    localparam logic [3:0] ADDR_CODE         = 4'hb;
    localparam logic [3:0] ADDR_BAND         = 4'hc;
    localparam logic [3:0] ADDR_FINE         = 4'hd;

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
    localparam logic [4:0] GEAR_CYCLES = 5'd16;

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

    // registers
    logic [4:0] n_ratio;
    logic [3:0] kp;
    logic [2:0] ki_shift;
    logic [4:0] step_margin;
    logic [4:0] default_step;
    logic [9:0] preset_code;
    logic       preset_mode;
    logic       hold;
    logic       cal_done;
    logic       cal_failed;
    logic       loss_seen;
    logic [4:0] cal_x;
    logic [4:0] cal_y;
    logic [4:0] cal_step;
    logic [4:0] step;

    logic write_n;
    logic write_control;
    logic write_preset_code;
    logic write_status;

    assign write_n = reg_we && reg_addr == ADDR_N;
    assign write_control = reg_we && reg_addr == ADDR_CONTROL;
    assign write_preset_code = reg_we && reg_addr == ADDR_PRESET_CODE;
    assign write_status = reg_we && reg_addr == ADDR_STATUS;

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            n_ratio <= 5'd16;
            kp <= 4'd1;
            ki_shift <= 3'd4;
            step_margin <= 5'd1;
            default_step <= DEFAULT_STEP;
            preset_code <= '0;
            preset_mode <= 1'b0;
            hold <= 1'b0;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_N:
                    n_ratio <= reg_wdata < 16'd8 ? 5'd8 : reg_wdata > 16'd16 ? 5'd16 : reg_wdata[4:0];
                ADDR_KP:           kp <= reg_wdata[3:0];
                ADDR_KI:           ki_shift <= reg_wdata[2:0];
                ADDR_STEP_MARGIN:  step_margin <= reg_wdata[4:0];
                ADDR_DEFAULT_STEP: default_step <= reg_wdata[4:0];
                ADDR_PRESET_CODE:  preset_code <= reg_wdata[9:0];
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
    logic [9:0] sar_word;
    logic [9:0] sar_mask;
    logic [4:0] gear_left;

    // lock detector state
    logic       last_up;
    logic       have_last;
    logic [2:0] run;
    logic [5:0] good_count;

    logic [2:0] run_next;
    logic       run_full;
    logic       tracking;
    logic       loss;

    assign tracking = state == TRACK && !hold;
    assign run_next = (have_last && !early_fall == last_up) ? (run == 3'd7 ? run : run + 3'd1) : 3'd0;
    assign run_full = run_next == 3'd7;
    assign loss = tracking && locked && run_full;

    // restart requests, a calibration request first
    logic       restart;
    logic [1:0] restart_state;
    logic       cal_request;
    logic       preset_request;
    logic       cal_valid;

    assign cal_request = write_control && reg_wdata[0];
    assign preset_request = reg_wdata[1];
    assign cal_valid = cal_done && !cal_failed;

    always_comb begin
        restart = 1'b1;
        restart_state = preset_mode ? PRESET : ACQUIRE;
        if (cal_request)
            restart_state = CALIBRATE;
        else if (write_control && preset_request != preset_mode)
            restart_state = preset_request ? PRESET : cal_done ? ACQUIRE : CALIBRATE;
        else if (write_n || (write_preset_code && preset_mode))
            restart = state != CALIBRATE;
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

    always_comb begin
        cal_finish = 1'b0;
        cal_fail = 1'b0;
        cal_x_next = cal_x;
        cal_y_next = cal_y;
        second_pass_next = second_pass;
        if (pending) begin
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
    logic       code_load;
    logic [4:0] code_load_band;
    logic [4:0] code_load_fine;
    logic       code_seed;
    logic       code_update;
    logic       code_up;
    logic [3:0] code_kp;
    logic [4:0] code_ki;
    logic [4:0] band;
    logic [9:0] code;
    logic       code_settled;
    logic [4:0] ki;

    assign ki = ki_shift > 3'd4 ? 5'd0 : 5'd16 >> ki_shift;

    always_comb begin
        code_load = 1'b0;
        code_load_band = '0;
        code_load_fine = '0;
        code_seed = 1'b0;
        code_update = 1'b0;
        code_up = !early;
        code_kp = gear_left != 5'd0 ? GEAR_KP : kp;
        code_ki = gear_left != 5'd0 ? GEAR_KI : ki;
        case (state)
            CALIBRATE:
                if (tick == TICK_CODE && !cal_fail && !cal_finish) begin
                    code_load = 1'b1;
                    code_load_band = second_pass_next ? REPLICA_BAND + 5'd1 : REPLICA_BAND;
                    code_load_fine = second_pass_next ? cal_y_next : 5'd31;
                end
            ACQUIRE:
                if (tick == TICK_CODE) begin
                    code_load = 1'b1;
                    code_load_band = trial_band;
                    code_load_fine = trial_fine;
                end else if (tick == TICK_ACQ_END) begin
                    code_load = 1'b1;
                    code_load_band = final_band;
                    code_load_fine = final_fine;
                end
            PRESET: begin
                code_seed = tick == TICK_CLEAR;
                code_update = tick > TICK_CLEAR;
                code_up = 1'b1;
                code_kp = '0;
                code_ki = '0;
            end
            TRACK:
                code_update = !hold;
            default: ;
        endcase
    end

    code_filter filter (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .load(code_load), .load_band(code_load_band), .load_fine(code_load_fine),
        .seed(code_seed), .seed_code(preset_code),
        .update(code_update), .up(code_up), .kp(code_kp), .ki(code_ki), .step(step),
        .band(band), .fine(fine), .coarse_t(coarse_t), .code(code), .settled(code_settled)
    );

    // sequencer
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state <= CALIBRATE;
            tick <= TICK_STOP;
            pending <= 1'b0;
            second_pass <= 1'b0;
            cal_x <= '0;
            cal_y <= '0;
            cal_step <= DEFAULT_STEP;
            cal_done <= 1'b0;
            cal_failed <= 1'b0;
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
                            second_pass <= second_pass_next;
                            cal_x <= cal_x_next;
                            cal_y <= cal_y_next;
                            if (cal_fail || cal_finish) begin
                                cal_done <= 1'b1;
                                cal_failed <= cal_fail;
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
                            if (code_settled)
                                div_rst <= 1'b0;
                            else
                                tick <= TICK_CODE;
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
            run <= '0;
            good_count <= '0;
            locked <= 1'b0;
            out_en <= 1'b0;
            gear_left <= '0;
        end else if (restart || state != TRACK) begin
            have_last <= 1'b0;
            run <= '0;
            good_count <= '0;
            locked <= 1'b0;
            out_en <= 1'b0;
            gear_left <= state == ACQUIRE ? GEAR_CYCLES : 5'd0;
        end else begin
            out_en <= locked;
            if (!hold) begin
                last_up <= !early_fall;
                have_last <= 1'b1;
                run <= run_next;
                if (gear_left != 5'd0)
                    gear_left <= gear_left - 5'd1;
                if (run_full) begin
                    good_count <= '0;
                end else if (good_count != 6'd32) begin
                    good_count <= good_count + 6'd1;
                    if (good_count == 6'd31)
                        locked <= 1'b1;
                end
            end
        end
    end

    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            loss_seen <= 1'b0;
        else if (loss)
            loss_seen <= 1'b1;
        else if (write_status && reg_wdata[3])
            loss_seen <= 1'b0;
    end

    // register read, combinational
    always_comb begin
        case (reg_addr)
            ADDR_N:            reg_rdata = {11'd0, n_ratio};
            ADDR_KP:           reg_rdata = {12'd0, kp};
            ADDR_KI:           reg_rdata = {13'd0, ki_shift};
            ADDR_STEP_MARGIN:  reg_rdata = {11'd0, step_margin};
            ADDR_DEFAULT_STEP: reg_rdata = {11'd0, default_step};
            ADDR_PRESET_CODE:  reg_rdata = {6'd0, preset_code};
            ADDR_CONTROL:      reg_rdata = {13'd0, hold, preset_mode, 1'b0};
            ADDR_STATUS:       reg_rdata = {10'd0, state, loss_seen, locked, cal_failed, cal_done};
            ADDR_X:            reg_rdata = {11'd0, cal_x};
            ADDR_Y:            reg_rdata = {11'd0, cal_y};
            ADDR_STEP:         reg_rdata = {11'd0, step};
            ADDR_CODE:         reg_rdata = {6'd0, code};
            ADDR_BAND:         reg_rdata = {11'd0, band};
            ADDR_FINE:         reg_rdata = {11'd0, fine};
            default:           reg_rdata = '0;
        endcase
    end

endmodule
