`timescale 1ps/1fs
// Settling run of the closed loop: logic, behavioural DCO and divider fitted at the corner.
// The transistor refrx and bbpd stay in SPICE; this module sees ref and early through adc bridges.
module loop_settle (
    input  wire ref_a,
    input  wire early_a,
    output reg  fb_o,
    output wire cal_mode_o,
    output wire pd_clear_o,
    output wire locked_o,
    output wire div_rst_o,
    output wire dco_en_o,
    output reg  held_o
);
    // bridge levels pass through x between thresholds, so hold the last known level
    reg ref_clk = 1'b0;
    reg early = 1'b0;
    always @(ref_a)
        if (ref_a === 1'b1) ref_clk = 1'b1;
        else if (ref_a === 1'b0) ref_clk = 1'b0;
    always @(early_a)
        if (early_a === 1'b1) early = 1'b1;
        else if (early_a === 1'b0) early = 1'b0;

    wire        rst_n, reg_we;
    wire [3:0]  reg_addr;
    wire [15:0] reg_wdata;
    wire [15:0] reg_rdata;
    wire [30:0] coarse_t;
    wire [4:0]  fine;
    wire [4:0]  rep_fine;
    wire [4:0]  n_sel;
    wire        dco_en, rep_en, cal_mode, pd_clear, div_rst, out_en, locked;
    reg         fb = 1'b0;

    wire logic_clk;

    adpll_logic u_logic (
        .ref_clk(logic_clk), .rst_n(rst_n), .early(early), .fb(fb),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .coarse_t(coarse_t), .fine(fine), .code_load(), .dco_en(dco_en), .rep_en(rep_en),
        .rep_fine(rep_fine), .cal_mode(cal_mode), .pd_clear(pd_clear), .n_sel(n_sel), .div_rst(div_rst),
        .out_en(out_en), .locked(locked)
    );

    assign cal_mode_o = cal_mode;
    assign pd_clear_o = pd_clear;
    assign locked_o = locked;
    assign div_rst_o = div_rst;
    assign dco_en_o = dco_en;
    always @(fb) fb_o = fb;

    // fitted oscillator: a simulated period where the table has one, else the band's line
    // T(c, f) = t0[c] + (t31[c] - t0[c]) * f / 31, valid where t0[c] > 0
    real t0 [0:31];
    real t31 [0:31];
    real simulated [0:1023];
    integer code_index;
    real t_start, t_div, hold_cycles, t_bus;
    integer file, status, band_index;
    reg [8*16-1:0] key;
    real value;

    initial begin
        for (band_index = 0; band_index < 32; band_index = band_index + 1) begin
            t0[band_index] = -1.0;
            t31[band_index] = -1.0;
        end
        for (code_index = 0; code_index < 1024; code_index = code_index + 1)
            simulated[code_index] = -1.0;
        t_start = -1.0;
        t_div = -1.0;
        hold_cycles = -1.0;
        t_bus = -1.0;
        file = $fopen("loop_settle.par", "r");
        if (file == 0) begin
            $display("loop_settle: loop_settle.par is missing");
            $finish;
        end
        while (!$feof(file)) begin
            status = $fscanf(file, "%s %d %f\n", key, band_index, value);
            if (status != 3) begin
                $display("loop_settle: unparsed line in loop_settle.par");
                $finish;
            end
            if (band_index < 0 || band_index > (key == "t" ? 1023 : 31)) begin
                $display("loop_settle: index out of range in loop_settle.par");
                $finish;
            end
            case (key)
                "t":      simulated[band_index] = value;
                "t0":     t0[band_index] = value;
                "t31":    t31[band_index] = value;
                "start":  t_start = value;
                "div":    t_div = value;
                "hold":   hold_cycles = value;
                "bus":    t_bus = value;
                default: begin
                    $display("loop_settle: unknown key in loop_settle.par");
                    $finish;
                end
            endcase
        end
        $fclose(file);
        if (t_start < 0 || t_div < 0 || hold_cycles < 1 || t_bus < 0) begin
            $display("loop_settle: loop_settle.par lacks start, div, hold or bus");
            $finish;
        end
    end

    preset_writer u_writer (
        .ref_clk(ref_clk), .ready(u_logic.state == 2'd2 && u_logic.tick == 4'd2),
        .logic_clk(logic_clk), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata)
    );

    function integer popcount31(input [30:0] bits);
        integer i;
        begin
            popcount31 = 0;
            for (i = 0; i < 31; i = i + 1) popcount31 = popcount31 + bits[i];
        end
    endfunction

    // the code bus lands the constraints' bound on it (key bus, the latest settling that the flow's output delay
    // allows) after the falling edge of ref that launches it, as in the transistor run, the model and its twin;
    // the cosimulation's delay stands for the divider's and takes none of it. Transport delays: every change lands.
    reg [30:0] coarse_bus = 31'd0;
    reg [4:0]  fine_bus = 5'd0;
    always @(coarse_t) coarse_bus <= #(t_bus) coarse_t;
    always @(fine) fine_bus <= #(t_bus) fine;

    // oscillator: starts one start delay after dco_en rises, period taken at each rising edge
    reg dco = 1'b0;
    real period;
    integer band;
    integer dco_run = 0;
    always @(posedge dco_en) dco_run = dco_run + 1;
    always @(negedge dco_en) dco_run = dco_run + 1;

    always begin
        wait (dco_en === 1'b1);
        #(t_start);
        while (dco_en === 1'b1) begin
            band = popcount31(coarse_bus);
            if (t0[band] <= 0.0 || t31[band] <= 0.0) begin
                $display("loop_settle: band %0d was not fitted at this corner", band);
                $finish;
            end
            if (simulated[band * 32 + fine_bus] > 0.0)
                period = simulated[band * 32 + fine_bus];
            else
                period = t0[band] + (t31[band] - t0[band]) * fine_bus / 31.0;
            dco = 1'b1;
            #(period / 2.0);
            dco = 1'b0;
            #(period / 2.0);
        end
    end

    // divider: first fb edge N dco edges after release, then every N, high for N/2
    integer count = 0;
    always @(posedge dco or posedge div_rst) begin
        if (div_rst) begin
            count = 0;
            fb <= #(t_div) 1'b0;
        end else begin
            count = count + 1;
            if (count == n_sel) begin
                count = 0;
                fb <= #(t_div) 1'b1;
            end else if (count == n_sel / 2) begin
                fb <= #(t_div) 1'b0;
            end
        end
    end

    // the lock flag up for the hold, which ends the run
    integer flagged = 0;
    initial held_o = 1'b0;
    always @(posedge logic_clk) begin
        flagged = locked ? flagged + 1 : 0;
        // the run ends at the stop without closing the files, so they are flushed here
        if (flagged >= hold_cycles && !held_o) begin
            $dumpflush;
            held_o = 1'b1;
        end
    end

    // the logic's activity for its power figure, from the hand-over to ref
    initial begin
        @(posedge u_writer.handed);
        $dumpfile("logic.vcd");
        $dumpvars(0, u_logic);
    end

    // one line a decision, at the falling edge that takes it, with the code that the decision moves from, the
    // integral with its four fractional bits and the gear-shift flag
    integer log;
    initial log = $fopen("loop_settle.log", "w");
    always @(negedge logic_clk) begin
        $fwrite(log, "%0t %0d %0d %0d %0d %0d %0d %0d\n", $realtime, early, popcount31(coarse_t), fine, locked, dco_en,
                u_logic.filter.integral, u_logic.gear_on);
        $fflush(log);
    end
endmodule
