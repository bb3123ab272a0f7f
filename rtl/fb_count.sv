`timescale 1ns / 1ps

module fb_count (
    input  logic       fb,
    input  logic       rst_n,
    output logic [5:0] gray
);

    logic [5:0] count;
    logic [5:0] count_next;

    assign count_next = count + 6'd1;

    // the Gray word is a register of its own, so the reference domain sees one bit change per fb edge
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray <= '0;
        end else begin
            count <= count_next;
            gray <= count_next ^ (count_next >> 1);
        end
    end

endmodule
