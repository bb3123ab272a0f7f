`timescale 1ns / 1ps

module reset_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic        fb = 1'b0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;

    logic [15:0] reg_rdata;
    logic [30:0] coarse_t;
    logic [4:0]  fine;
    logic        code_load;
    logic        dco_en;
    logic        rep_en;
    logic [4:0]  rep_fine;
    logic        cal_mode;
    logic        pd_clear;
    logic [4:0]  n_sel;
    logic        div_rst;
    logic        out_en;
    logic        locked;

    adpll_logic dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .early(early), .fb(fb),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .coarse_t(coarse_t), .fine(fine), .code_load(code_load), .dco_en(dco_en), .rep_en(rep_en),
        .rep_fine(rep_fine), .cal_mode(cal_mode), .pd_clear(pd_clear), .n_sel(n_sel), .div_rst(div_rst),
        .out_en(out_en), .locked(locked)
    );

    always #2 ref_clk = ~ref_clk;

    logic [70:0] outputs;

    assign outputs = {reg_rdata, coarse_t, fine, code_load, dco_en, rep_en, rep_fine, cal_mode, pd_clear,
                      n_sel, div_rst, out_en, locked};

    function automatic int unknown_bits(input logic [70:0] value);
        int count = 0;
        for (int i = 0; i < 71; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                count++;
        return count;
    endfunction

    int worst = 0;
    int state_errors = 0;
    int samples = 0;

    task automatic sample();
        int count;
        count = unknown_bits(outputs);
        samples++;
        if (count > worst)
            worst = count;
    endtask

    initial begin
        // held in reset, sampled between edges
        repeat (2) @(posedge ref_clk);
        for (int cycle = 0; cycle < 8; cycle++) begin
            @(negedge ref_clk);
            sample();
        end

        // the oscillators stopped, dividers and detector cleared, output gated
        if (dco_en !== 1'b0 || rep_en !== 1'b0 || div_rst !== 1'b1 || pd_clear !== 1'b1
                || out_en !== 1'b0 || locked !== 1'b0 || n_sel !== 5'd16)
            state_errors++;

        // released, every register read back
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 32; cycle++) begin
            @(negedge ref_clk);
            reg_addr = 4'(cycle);
            #0.5;
            sample();
        end

        $display("reset_samples = %0d", samples);
        $display("reset_state_errors = %0d", state_errors);
        $display("reset_unknown_bits = %0d", worst);
        if (worst == 0 && state_errors == 0)
            $display("RESET PASS");
        else
            $display("RESET FAIL");
        $finish;
    end

endmodule
