`timescale 1ns / 1ps

module fb_window (
    input  logic fb,
    input  logic clear,
    output logic full
);

    logic [2:0] count;

    // full is sticky until the next clear, because fb itself may have fallen again by the time
    // the reference domain looks at it
    always_ff @(posedge fb or posedge clear) begin
        if (clear) begin
            count <= '0;
            full <= 1'b0;
        end else if (!full) begin
            count <= count + 3'd1;
            full <= count == 3'd7;
        end
    end

endmodule
