`timescale 1ns / 1ps

module code_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [4:0]  load_band,
    input  logic [4:0]  load_fine,
    input  logic [3:0]  load_fraction,
    input  logic        update,
    input  logic        up,
    input  logic [3:0]  kp,
    input  logic [4:0]  ki,
    input  logic [4:0]  step,
    output logic [4:0]  band,
    output logic [4:0]  fine,
    output logic [30:0] coarse_t,
    output logic        request,
    output logic [9:0]  code,
    output logic        at_top,
    output logic        at_bottom
);

    logic [13:0] integral;
    logic [9:0]  base;

    // a band above the first adds 32 - step codes
    logic [5:0] span;
    logic [9:0] span_plus;
    logic [9:0] code_max;

    assign span = 6'd32 - {1'b0, step};
    assign span_plus = {4'd0, span} + 10'd1;
    // 31 * (span + 1) fits in ten bits, so the shifted term may wrap
    assign code_max = {span_plus[4:0], 5'd0} - span_plus;

    // band * span + fine stays within code_max = 31 * (span + 1) for every band and fine code
    logic [9:0] load_base;

    assign load_base = {5'd0, load_band} * {4'd0, span};

    // both decisions are worked out ahead, so that only the final select waits for early
    logic [13:0] integral_raise, integral_lower;
    logic [4:0]  band_raise, band_lower;
    logic [9:0]  base_raise, base_lower;
    logic [4:0]  fine_raise, fine_lower;

    code_update raise (
        .up(1'b1), .integral(integral), .band(band), .base(base), .kp(kp), .ki(ki),
        .span(span), .code_max(code_max),
        .integral_next(integral_raise), .band_next(band_raise), .base_next(base_raise),
        .fine_next(fine_raise)
    );

    code_update lower (
        .up(1'b0), .integral(integral), .band(band), .base(base), .kp(kp), .ki(ki),
        .span(span), .code_max(code_max),
        .integral_next(integral_lower), .band_next(band_lower), .base_next(base_lower),
        .fine_next(fine_lower)
    );

    logic [4:0] band_next;

    assign band_next = load ? load_band : up ? band_raise : band_lower;

    // the code moves on the falling edge, half a cycle after the detector's decision, so that it acts on
    // the next compare; on the rising edge it would act only on the one after, with a limit cycle about 1.5
    // times as large
    // the dco's capture takes a word only when request toggles, so it toggles with each new word and never
    // for a write of the same word
    logic [4:0] fine_next;
    logic       moves;

    assign fine_next = load ? load_fine : up ? fine_raise : fine_lower;
    assign moves = (load || update) && (band_next != band || fine_next != fine);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            request <= 1'b0;
        else if (moves)
            request <= !request;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= '0;
            base <= '0;
            band <= '0;
            fine <= '0;
            coarse_t <= '0;
        end else if (load) begin
            integral <= {load_base + {5'd0, load_fine}, load_fraction};
            base <= load_base;
            band <= load_band;
            fine <= load_fine;
            coarse_t <= thermometer(band_next);
        end else if (update) begin
            integral <= up ? integral_raise : integral_lower;
            base <= up ? base_raise : base_lower;
            band <= band_next;
            fine <= up ? fine_raise : fine_lower;
            coarse_t <= thermometer(band_next);
        end
    end

    assign code = base + {5'd0, fine};

    // integral path at either end of the word
    assign at_top = integral[13:4] >= code_max;
    assign at_bottom = integral[13:4] == 10'd0;

    // band 31 wraps the shift to zero and gives all ones
    function automatic logic [30:0] thermometer(input logic [4:0] count);
        return (31'd1 << count) - 31'd1;
    endfunction

endmodule
