`timescale 1ns / 1ps

module code_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [4:0]  load_band,
    input  logic [4:0]  load_fine,
    input  logic        seed,
    input  logic [9:0]  seed_code,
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
    output logic        settled,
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

    logic [9:0] load_base;
    logic [9:0] seed_clamped;

    assign load_base = {5'd0, load_band} * {4'd0, span};
    assign seed_clamped = seed_code > code_max ? code_max : seed_code;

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

    assign band_next = load ? load_band : seed ? 5'd0 : up ? band_raise : band_lower;

    // the code moves on the falling edge, half a cycle after the detector's decision, so that it acts on
    // the next compare; on the rising edge it would act only on the one after, with a limit cycle about 1.5
    // times as large
    // the dco's capture takes a word only when request toggles, so it toggles with each new word and never
    // for a write of the same word
    logic [4:0] fine_next;
    logic       moves;

    assign fine_next = load ? load_fine : seed ? 5'd0 : up ? fine_raise : fine_lower;
    assign moves = (load || seed || update) && (band_next != band || fine_next != fine);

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
            integral <= {load_base + {5'd0, load_fine}, 4'b1000};
            base <= load_base;
            band <= load_band;
            fine <= load_fine;
            coarse_t <= thermometer(band_next);
        end else if (seed) begin
            integral <= {seed_clamped, 4'b1000};
            base <= '0;
            band <= '0;
            fine <= '0;
            coarse_t <= '0;
        end else if (update) begin
            integral <= up ? integral_raise : integral_lower;
            base <= up ? base_raise : base_lower;
            band <= band_next;
            fine <= up ? fine_raise : fine_lower;
            coarse_t <= thermometer(band_next);
        end
    end

    assign code = base + {5'd0, fine};
    assign settled = band_raise == band;

    // integral path at either end of the word
    assign at_top = integral[13:4] >= code_max;
    assign at_bottom = integral[13:4] == 10'd0;

    // band 31 wraps the shift to zero and gives all ones
    function automatic logic [30:0] thermometer(input logic [4:0] count);
        return (31'd1 << count) - 31'd1;
    endfunction

endmodule
