`timescale 1ns/1ps

module gm_trim (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       SEN,
    input  logic       SDI,
    input  logic       UPD,
    output logic       SDO,
    output logic [5:0] D
);

    localparam logic [5:0] RESET_CODE = 6'd32;
    localparam logic [2:0] WORD_BITS = 3'd6;
    localparam logic [2:0] COUNT_FULL = 3'd7;

    logic [5:0] shift;
    logic [2:0] count;
    logic       was_shifting;

    // shift register and saturating bit count
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            shift        <= RESET_CODE;
            count        <= '0;
            was_shifting <= 1'b0;
        end else begin
            was_shifting <= SEN;
            if (SEN) begin
                shift <= {shift[4:0], SDI};
                if (!was_shifting)
                    count <= 3'd1;
                else if (count != COUNT_FULL)
                    count <= count + 3'd1;
            end
        end
    end

    // UPD sampled at the edge that shifts in the sixth bit is ignored, because SEN is still
    // high there. The word loads at the first later edge that samples UPD high with SEN low.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            D <= RESET_CODE;
        else if (UPD && !SEN && count == WORD_BITS)
            D <= shift;
    end

    assign SDO = shift[5];

endmodule
