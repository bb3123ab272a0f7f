`timescale 1ns / 1ps

module code_update (
    input  logic        up,
    input  logic [13:0] integral,
    input  logic [4:0]  band,
    input  logic [9:0]  base,
    input  logic [3:0]  kp,
    input  logic [4:0]  ki,
    input  logic [5:0]  span,
    input  logic [9:0]  code_max,
    output logic [13:0] integral_next,
    output logic [4:0]  band_next,
    output logic [9:0]  base_next,
    output logic [4:0]  fine_next
);

    // integral path, ten integer and four fractional bits
    logic [13:0] integral_max;
    logic [14:0] integral_raised;
    logic [13:0] integral_up;
    logic [13:0] integral_down;

    assign integral_max = {code_max, 4'hf};
    assign integral_raised = {1'b0, integral} + {10'd0, ki};
    assign integral_up = integral_raised > {1'b0, integral_max} ? integral_max : integral_raised[13:0];
    assign integral_down = integral > {9'd0, ki} ? integral - {9'd0, ki} : '0;
    assign integral_next = up ? integral_up : integral_down;

    // proportional path on the present integral
    logic [9:0]  whole;
    logic [10:0] code_raised;
    logic [9:0]  code;

    assign whole = integral[13:4];
    assign code_raised = {1'b0, whole} + {7'd0, kp};
    assign code = up ? (code_raised > {1'b0, code_max} ? code_max : code_raised[9:0])
                     : (whole > {6'd0, kp} ? whole - {6'd0, kp} : '0);

    // band map with hysteresis
    // The band moves by one at most per update, so a jump of more than one band is clamped
    // to the fine range and finished over the next cycles.
    logic [10:0] offset;
    logic        above;
    logic        below;
    logic [9:0]  lifted;
    logic [10:0] lowered;
    logic [4:0]  fine_same;
    logic [4:0]  fine_lifted;
    logic [4:0]  fine_lowered;
    logic        lifted_fits;
    logic        lowered_fits;

    assign offset = {1'b0, code} - {1'b0, base};
    assign below = offset[10];
    assign above = !below && offset[9:5] != 5'd0;
    assign lifted = offset[9:0] - {4'd0, span};
    assign lowered = offset + {5'd0, span};
    assign fine_same = offset[4:0];
    assign fine_lifted = lifted[4:0];
    assign fine_lowered = lowered[4:0];
    assign lifted_fits = lifted[9:5] == 5'd0;
    assign lowered_fits = lowered[10:5] == 6'd0;

    always_comb begin
        band_next = band;
        base_next = base;
        fine_next = fine_same;
        if (above) begin
            fine_next = 5'd31;
            if (band != 5'd31) begin
                band_next = band + 5'd1;
                base_next = base + {4'd0, span};
                if (lifted_fits)
                    fine_next = fine_lifted;
            end
        end else if (below) begin
            fine_next = 5'd0;
            if (band != 5'd0) begin
                band_next = band - 5'd1;
                base_next = base - {4'd0, span};
                if (lowered_fits)
                    fine_next = fine_lowered;
            end
        end
    end

endmodule
