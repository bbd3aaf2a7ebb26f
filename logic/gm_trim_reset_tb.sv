`timescale 1ns/1ps

module gm_trim_reset_tb;

    logic       CLK = 1'bx;
    logic       RST_N = 1'bx;
    logic       SEN = 1'bx;
    logic       SDI = 1'bx;
    logic       UPD = 1'bx;
    logic       SDO;
    logic [5:0] D;

    gm_trim dut (.CLK, .RST_N, .SEN, .SDI, .UPD, .SDO, .D);

    initial begin
        int unknown;

        unknown = 0;
        #10 RST_N = 1'b0;
        #10;

        if (SDO !== 1'b0 && SDO !== 1'b1) begin
            unknown++;
            $display("unknown after reset: SDO is %b", SDO);
        end
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (D[bit_index] !== 1'b0 && D[bit_index] !== 1'b1) begin
                unknown++;
                $display("unknown after reset: D[%0d] is %b", bit_index, D[bit_index]);
            end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
