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

    // The code bus and its load request land the constraints' bound on them (the latest settling that the
    // flow's output delay allows) after the falling edge of ref that launches them, as in the model and its
    // twin. bus.par in the run folder holds that bound in ps; the cosimulation's own delay stands for none of it.
    real bus_delay;
    integer bus_file, bus_status;
    initial begin
        bus_delay = -1.0;
        bus_file = $fopen("bus.par", "r");
        if (bus_file == 0) begin
            $display("loop_tran: bus.par is missing");
            $finish;
        end
        bus_status = $fscanf(bus_file, "%f\n", bus_delay);
        $fclose(bus_file);
        if (bus_status != 1 || bus_delay < 0.0) begin
            $display("loop_tran: bus.par holds no delay");
            $finish;
        end
    end
    reg [30:0] coarse_t_bus = 31'd0;
    reg [4:0]  fine_bus = 5'd0;
    reg        code_load_bus = 1'b0;
    // transport delays: every change lands, however close the next
    always @(coarse_t) coarse_t_bus <= #(bus_delay) coarse_t;
    always @(fine) fine_bus <= #(bus_delay) fine;
    always @(code_load) code_load_bus <= #(bus_delay) code_load;

    assign coarse_t0_o = coarse_t_bus[0];
    assign coarse_t1_o = coarse_t_bus[1];
    assign coarse_t2_o = coarse_t_bus[2];
    assign coarse_t3_o = coarse_t_bus[3];
    assign coarse_t4_o = coarse_t_bus[4];
    assign coarse_t5_o = coarse_t_bus[5];
    assign coarse_t6_o = coarse_t_bus[6];
    assign coarse_t7_o = coarse_t_bus[7];
    assign coarse_t8_o = coarse_t_bus[8];
    assign coarse_t9_o = coarse_t_bus[9];
    assign coarse_t10_o = coarse_t_bus[10];
    assign coarse_t11_o = coarse_t_bus[11];
    assign coarse_t12_o = coarse_t_bus[12];
    assign coarse_t13_o = coarse_t_bus[13];
    assign coarse_t14_o = coarse_t_bus[14];
    assign coarse_t15_o = coarse_t_bus[15];
    assign coarse_t16_o = coarse_t_bus[16];
    assign coarse_t17_o = coarse_t_bus[17];
    assign coarse_t18_o = coarse_t_bus[18];
    assign coarse_t19_o = coarse_t_bus[19];
    assign coarse_t20_o = coarse_t_bus[20];
    assign coarse_t21_o = coarse_t_bus[21];
    assign coarse_t22_o = coarse_t_bus[22];
    assign coarse_t23_o = coarse_t_bus[23];
    assign coarse_t24_o = coarse_t_bus[24];
    assign coarse_t25_o = coarse_t_bus[25];
    assign coarse_t26_o = coarse_t_bus[26];
    assign coarse_t27_o = coarse_t_bus[27];
    assign coarse_t28_o = coarse_t_bus[28];
    assign coarse_t29_o = coarse_t_bus[29];
    assign coarse_t30_o = coarse_t_bus[30];
    assign fine0_o = fine_bus[0];
    assign fine1_o = fine_bus[1];
    assign fine2_o = fine_bus[2];
    assign fine3_o = fine_bus[3];
    assign fine4_o = fine_bus[4];
    assign code_load_o = code_load_bus;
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
