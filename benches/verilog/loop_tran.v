`timescale 1ps/1fs
// Ten-cycle closed loop on transistors: the logic alone sits here, every analog block is in SPICE.
// Scalar ports: d_cosim maps a vector's bits MSB first, which is easy to get wrong.
module loop_tran (
    input  wire ref_a,
    input  wire early_a,
    input  wire fb_a,
    output wire coarse_t0_o,
    output wire coarse_t1_o,
    output wire coarse_t2_o,
    output wire coarse_t3_o,
    output wire coarse_t4_o,
    output wire coarse_t5_o,
    output wire coarse_t6_o,
    output wire coarse_t7_o,
    output wire coarse_t8_o,
    output wire coarse_t9_o,
    output wire coarse_t10_o,
    output wire coarse_t11_o,
    output wire coarse_t12_o,
    output wire coarse_t13_o,
    output wire coarse_t14_o,
    output wire coarse_t15_o,
    output wire coarse_t16_o,
    output wire coarse_t17_o,
    output wire coarse_t18_o,
    output wire coarse_t19_o,
    output wire coarse_t20_o,
    output wire coarse_t21_o,
    output wire coarse_t22_o,
    output wire coarse_t23_o,
    output wire coarse_t24_o,
    output wire coarse_t25_o,
    output wire coarse_t26_o,
    output wire coarse_t27_o,
    output wire coarse_t28_o,
    output wire coarse_t29_o,
    output wire coarse_t30_o,
    output wire fine0_o,
    output wire fine1_o,
    output wire fine2_o,
    output wire fine3_o,
    output wire fine4_o,
    output wire code_load_o,
    output wire dco_en_o,
    output wire cal_mode_o,
    output wire pd_clear_o,
    output wire n_sel0_o,
    output wire n_sel1_o,
    output wire n_sel2_o,
    output wire n_sel3_o,
    output wire n_sel4_o,
    output wire div_rst_o,
    output wire out_en_o,
    output wire locked_o
);
    // bridge levels pass through x between thresholds, so hold the last known level
    reg ref_clk = 1'b0;
    reg early = 1'b0;
    reg fb = 1'b0;
    always @(ref_a)
        if (ref_a === 1'b1) ref_clk = 1'b1;
        else if (ref_a === 1'b0) ref_clk = 1'b0;
    always @(early_a)
        if (early_a === 1'b1) early = 1'b1;
        else if (early_a === 1'b0) early = 1'b0;
    always @(fb_a)
        if (fb_a === 1'b1) fb = 1'b1;
        else if (fb_a === 1'b0) fb = 1'b0;

    wire [15:0] reg_rdata;
    wire [30:0] coarse_t;
    wire [4:0]  fine, rep_fine, n_sel;
    wire        code_load, dco_en, rep_en, cal_mode, pd_clear, div_rst, out_en, locked;
    wire        rst_n, reg_we;
    wire [3:0]  reg_addr;
    wire [15:0] reg_wdata;

    wire logic_clk;

    adpll_logic u_logic (
        .ref_clk(logic_clk), .rst_n(rst_n), .early(early), .fb(fb),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .coarse_t(coarse_t), .fine(fine), .code_load(code_load), .dco_en(dco_en), .rep_en(rep_en),
        .rep_fine(rep_fine), .cal_mode(cal_mode), .pd_clear(pd_clear), .n_sel(n_sel), .div_rst(div_rst),
        .out_en(out_en), .locked(locked)
    );

    preset_writer u_writer (
        .ref_clk(ref_clk), .ready(u_logic.state == 2'd2 && u_logic.tick == 4'd2),
        .logic_clk(logic_clk), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata)
    );

    assign coarse_t0_o = coarse_t[0];
    assign coarse_t1_o = coarse_t[1];
    assign coarse_t2_o = coarse_t[2];
    assign coarse_t3_o = coarse_t[3];
    assign coarse_t4_o = coarse_t[4];
    assign coarse_t5_o = coarse_t[5];
    assign coarse_t6_o = coarse_t[6];
    assign coarse_t7_o = coarse_t[7];
    assign coarse_t8_o = coarse_t[8];
    assign coarse_t9_o = coarse_t[9];
    assign coarse_t10_o = coarse_t[10];
    assign coarse_t11_o = coarse_t[11];
    assign coarse_t12_o = coarse_t[12];
    assign coarse_t13_o = coarse_t[13];
    assign coarse_t14_o = coarse_t[14];
    assign coarse_t15_o = coarse_t[15];
    assign coarse_t16_o = coarse_t[16];
    assign coarse_t17_o = coarse_t[17];
    assign coarse_t18_o = coarse_t[18];
    assign coarse_t19_o = coarse_t[19];
    assign coarse_t20_o = coarse_t[20];
    assign coarse_t21_o = coarse_t[21];
    assign coarse_t22_o = coarse_t[22];
    assign coarse_t23_o = coarse_t[23];
    assign coarse_t24_o = coarse_t[24];
    assign coarse_t25_o = coarse_t[25];
    assign coarse_t26_o = coarse_t[26];
    assign coarse_t27_o = coarse_t[27];
    assign coarse_t28_o = coarse_t[28];
    assign coarse_t29_o = coarse_t[29];
    assign coarse_t30_o = coarse_t[30];
    assign fine0_o = fine[0];
    assign fine1_o = fine[1];
    assign fine2_o = fine[2];
    assign fine3_o = fine[3];
    assign fine4_o = fine[4];
    assign code_load_o = code_load;
    assign n_sel0_o = n_sel[0];
    assign n_sel1_o = n_sel[1];
    assign n_sel2_o = n_sel[2];
    assign n_sel3_o = n_sel[3];
    assign n_sel4_o = n_sel[4];
    assign dco_en_o = dco_en;
    assign cal_mode_o = cal_mode;
    assign pd_clear_o = pd_clear;
    assign div_rst_o = div_rst;
    // the run stands for ten cycles in lock, where the output is open, so the spine is driven as in lock;
    // the logic's own out_en waits for 32 cycles of lock history that a ten-cycle run cannot hold
    assign out_en_o = 1'b1;
    assign locked_o = locked;

    // one line a decision, at the falling edge that takes it, with the code that the decision moves from, the
    // integral with its four fractional bits and the gear-shift flag
    integer log;
    initial log = $fopen("loop_tran.log", "w");
    always @(negedge logic_clk)
        $fwrite(log, "%0t %0d %0d %0d %0d %0d %0d %0d\n", $realtime, early, $countones(coarse_t), fine, locked, dco_en,
                u_logic.filter.integral, u_logic.gear_on);
endmodule
