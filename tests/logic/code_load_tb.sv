`timescale 1ns / 1ps

module code_load_tb;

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

    // fb at the reference rate, 0.5% slow, so that the trials and the tracking updates move the word
    always #2.01 fb = ~fb;

    // decisions from a fixed 16-bit LFSR, taken after each rising edge
    logic [15:0] lfsr = 16'hace1;

    always @(posedge ref_clk) begin
        #0.5;
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        early = lfsr[0];
    end

    // the word and its request, sampled after each edge
    logic [35:0] word;
    logic [35:0] word_seen;
    logic        request_seen;
    int          words = 0;
    int          errors = 0;

    assign word = {coarse_t, fine};

    task automatic compare(input logic rising);
        logic moved;
        logic toggled;
        moved = word !== word_seen;
        toggled = code_load !== request_seen;
        if (rising && (moved || toggled)) begin
            errors++;
            $display("error at %0t: word or request moved on the rising edge", $realtime);
        end else if (moved && !toggled) begin
            errors++;
            $display("error at %0t: new word %h without a request", $realtime, word);
        end else if (toggled && !moved) begin
            errors++;
            $display("error at %0t: request with the same word %h", $realtime, word);
        end
        if (moved)
            words++;
        word_seen = word;
        request_seen = code_load;
    endtask

    initial begin
        #10 rst_n = 1'b1;
        @(posedge ref_clk);
        #1;
        word_seen = word;
        request_seen = code_load;
        repeat (4000) begin
            @(negedge ref_clk);
            #1 compare(1'b0);
            @(posedge ref_clk);
            #1 compare(1'b1);
        end
        $display("code_words = %0d", words);
        $display("code_load_errors = %0d", errors);
        if (errors == 0 && words > 0)
            $display("CODE_LOAD PASS");
        else
            $display("CODE_LOAD FAIL");
        $finish;
    end

endmodule
