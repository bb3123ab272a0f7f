`timescale 1ps/1fs
// Reset, then preset mode, N, Step, the preset state, the gains and the gear-shift length, one register write a cycle.
// preset.par in the run folder holds lines "n <N> 0", "kp <Kp> 0", "ki <KI register> 0", "gear <length> 0",
// "step <Step> 0", "band <band> 0", "fine <fine code> 0" and "fraction <integral fraction in 16ths> 0".
// Reset, the writes and the preset load run on a 50 ps setup clock while the DCO is stopped, to save
// transistor time; the logic is handed to ref, between edges of both clocks, once it is ready to release
// the divider, so that every release and decision is on ref.
module preset_writer (
    input  wire        ref_clk,
    input  wire        ready,
    output wire        logic_clk,
    output reg         rst_n,
    output reg         reg_we,
    output reg  [3:0]  reg_addr,
    output reg  [15:0] reg_wdata
);
    integer n_ratio, band, fine, fraction, kp, ki, gear, step, file, status, number;
    reg [8*16-1:0] key;
    real unused;

    initial begin
        rst_n = 1'b0;
        reg_we = 1'b0;
        reg_addr = 4'd0;
        reg_wdata = 16'd0;
        n_ratio = -1;
        band = -1;
        fine = -1;
        fraction = -1;
        kp = -1;
        ki = -1;
        gear = -1;
        step = -1;
        file = $fopen("preset.par", "r");
        if (file == 0) begin
            $display("preset_writer: preset.par is missing");
            $finish;
        end
        while (!$feof(file)) begin
            status = $fscanf(file, "%s %d %f\n", key, number, unused);
            if (status != 3) begin
                $display("preset_writer: unparsed line in preset.par");
                $finish;
            end
            if (key == "n") n_ratio = number;
            else if (key == "band") band = number;
            else if (key == "fine") fine = number;
            else if (key == "fraction") fraction = number;
            else if (key == "kp") kp = number;
            else if (key == "ki") ki = number;
            else if (key == "gear") gear = number;
            else if (key == "step") step = number;
            else begin
                $display("preset_writer: unknown key in preset.par");
                $finish;
            end
        end
        $fclose(file);
        if (n_ratio < 8 || n_ratio > 16 || band < 0 || band > 31 || fine < 0 || fine > 31 || fraction < 0 || fraction > 15 || kp < 0 || kp > 15 || ki < 0 || ki > 7 || gear < 0 || gear > 63 || step < 1 || step > 31) begin
            $display("preset_writer: preset.par lacks n, kp, ki, gear, step, band, fine or fraction");
            $finish;
        end
    end

    reg setup_clk = 1'b0;
    reg frozen = 1'b0;
    reg handed = 1'b0;
    integer cycle = 0;

    // the setup clock stops low once every write is in and the preset start has loaded, so that the divider's
    // release and every decision fall on ref
    initial
        while (!frozen) begin
            #25 setup_clk = 1'b1;
            #25 setup_clk = 1'b0;
            if (cycle > 11 && ready) frozen = 1'b1;
        end
    always @(negedge ref_clk)
        if (frozen) handed = 1'b1;
    assign logic_clk = handed ? ref_clk : setup_clk;

    always @(negedge setup_clk) begin
        cycle <= cycle + 1;
        reg_we <= 1'b0;
        case (cycle)
            2: rst_n <= 1'b1;
            // Preset mode goes first, before the calibration that follows reset starts a trial. A write of the
            // preset state restarts preset mode and latches Step, and a restart that is not followed by another
            // within three cycles releases the oscillator on the setup clock, so the state is written again
            // between the other writes. A write of N restarts only when N changes, so it comes last.
            4: begin reg_we <= 1'b1; reg_addr <= 4'h6; reg_wdata <= 16'h0002; end
            5: begin reg_we <= 1'b1; reg_addr <= 4'h4; reg_wdata <= step[15:0]; end
            6: begin reg_we <= 1'b1; reg_addr <= 4'he; reg_wdata <= gear[15:0]; end
            7: begin reg_we <= 1'b1; reg_addr <= 4'h5; reg_wdata <= {2'd0, fraction[3:0], band[4:0], fine[4:0]}; end
            8: begin reg_we <= 1'b1; reg_addr <= 4'h1; reg_wdata <= kp[15:0]; end
            9: begin reg_we <= 1'b1; reg_addr <= 4'h2; reg_wdata <= ki[15:0]; end
            10: begin reg_we <= 1'b1; reg_addr <= 4'h5; reg_wdata <= {2'd0, fraction[3:0], band[4:0], fine[4:0]}; end
            11: begin reg_we <= 1'b1; reg_addr <= 4'h0; reg_wdata <= n_ratio[15:0]; end
            default: ;
        endcase
    end
endmodule
