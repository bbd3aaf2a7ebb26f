`timescale 1ns/1ps

module gm_trim_tb;

    localparam real PERIOD = 20.0;
    localparam real GM_NOMINAL_US = 40.0;
    localparam real GM_TOLERANCE_US = 0.01;
    localparam logic [5:0] RESET_CODE = 6'd32;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       SEN = 1'b0;
    logic       SDI = 1'b0;
    logic       UPD = 1'b0;
    logic       SDO;
    logic [5:0] D;

    int failures = 0;
    int changes = 0;
    logic [5:0] expected_shift = RESET_CODE;
    logic [5:0] readback;

    gm_trim dut (.CLK, .RST_N, .SEN, .SDI, .UPD, .SDO, .D);

    always #(PERIOD / 2) CLK = ~CLK;

    always @(D) changes++;

    // cell's Gm in uS, with the tail current in proportion to 32 + code and Gm to its 0.75 power
    function automatic real gm_us(input logic [5:0] code);
        return GM_NOMINAL_US * ((32.0 + code) / 56.0) ** 0.75;
    endfunction

    function automatic logic known(input logic [5:0] value);
        return ^value !== 1'bx;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    task automatic expect_code(input string name, input logic [5:0] code);
        real seen;
        if (D !== code)
            fail($sformatf("%s: D expected %0d, seen %0d (%b)", name, code, D, D));
        if (!known(D)) begin
            fail($sformatf("%s: Gm expected %.3f uS, seen unknown code", name, gm_us(code)));
        end else begin
            seen = gm_us(D);
            if (seen - gm_us(code) > GM_TOLERANCE_US || gm_us(code) - seen > GM_TOLERANCE_US)
                fail($sformatf("%s: Gm expected %.3f uS, seen %.3f uS", name, gm_us(code), seen));
        end
    endtask

    task automatic expect_changes(input string name, input int start, input int count);
        if (changes - start != count)
            fail($sformatf("%s: D expected to change %0d times, changed %0d times",
                           name, count, changes - start));
    endtask

    // a wrong load must show, so the word left in the shift register has to differ from D
    task automatic expect_visible(input string name);
        if (expected_shift === D)
            fail($sformatf("%s: shift register holds %0d, the same as D, so a load would not show",
                           name, expected_shift));
    endtask

    // inputs change on the falling edge, and SEN stays high until end_shift
    task automatic shift_in(input logic [15:0] bits, input int count, input int update_at = -1);
        for (int index = 0; index < count; index++) begin
            @(negedge CLK);
            readback = {readback[4:0], SDO};
            SEN = 1'b1;
            SDI = bits[count - 1 - index];
            UPD = (index == update_at);
            expected_shift = {expected_shift[4:0], SDI};
        end
    endtask

    task automatic end_shift();
        @(negedge CLK);
        SEN = 1'b0;
        SDI = 1'b0;
        UPD = 1'b0;
    endtask

    task automatic load(input logic [5:0] code);
        shift_in(code, 6);
        end_shift();
    endtask

    task automatic update();
        @(negedge CLK);
        UPD = 1'b1;
        @(negedge CLK);
        UPD = 1'b0;
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) @(negedge CLK);
    endtask

    initial begin
        int start;

        // power-up reset
        RST_N = 1'b0;
        idle(2);
        expect_code("reset", RESET_CODE);
        if (SDO !== RESET_CODE[5])
            fail($sformatf("reset: SDO expected %b, seen %b", RESET_CODE[5], SDO));
        RST_N = 1'b1;
        idle(2);

        // normal load
        start = changes;
        load(6'd27);
        expect_code("shifted without UPD", RESET_CODE);
        update();
        expect_code("normal load", 6'd27);
        expect_changes("normal load", start, 1);

        // UPD during shifting, as after two bits of a word
        start = changes;
        shift_in(6'd45, 6, 1);
        end_shift();
        expect_code("UPD during shifting", 6'd27);
        expect_changes("UPD during shifting", start, 0);
        update();
        expect_code("load after UPD during shifting", 6'd45);
        expect_changes("load after UPD during shifting", start, 1);

        // UPD on the edge that shifts in the sixth bit
        start = changes;
        shift_in(6'd10, 6, 5);
        end_shift();
        idle(2);
        expect_code("UPD on the last shift edge", 6'd45);
        expect_changes("UPD on the last shift edge", start, 0);
        update();
        expect_code("load after UPD on the last shift edge", 6'd10);
        expect_changes("load after UPD on the last shift edge", start, 1);

        // too few shifts
        start = changes;
        shift_in(5'b10111, 5);
        end_shift();
        expect_visible("five shifts");
        update();
        expect_code("five shifts", 6'd10);
        expect_changes("five shifts", start, 0);

        // too many shifts
        // A 3-bit count that wraps would take 14 shifts for 6. UPD at the seventh shift edge
        // meets a count of six and must be refused because SEN is high.
        start = changes;
        shift_in(7'b1110011, 7, 6);
        end_shift();
        expect_visible("seven shifts");
        update();
        expect_code("seven shifts", 6'd10);
        shift_in(14'b10101010111100, 14);
        end_shift();
        expect_visible("fourteen shifts");
        update();
        expect_code("fourteen shifts", 6'd10);
        expect_changes("too many shifts", start, 0);

        // RST_N during a load, then the rest of the word and UPD
        start = changes;
        shift_in(3'b110, 3);
        @(posedge CLK);
        #(PERIOD / 8);
        RST_N = 1'b0;
        expected_shift = RESET_CODE;
        #(PERIOD / 8);
        expect_code("RST_N during a load", RESET_CODE);
        if (SDO !== RESET_CODE[5])
            fail($sformatf("RST_N during a load: SDO expected %b, seen %b", RESET_CODE[5], SDO));
        RST_N = 1'b1;
        shift_in(3'b011, 3);
        end_shift();
        expect_visible("rest of the word after RST_N");
        update();
        expect_code("rest of the word after RST_N", RESET_CODE);
        expect_changes("rest of the word after RST_N", start, 1);
        load(6'd51);
        update();
        expect_code("load after RST_N", 6'd51);

        // readback of the shift register on SDO, MSB first, while the next word goes in
        start = changes;
        readback = 'x;
        shift_in(6'd12, 6);
        end_shift();
        if (readback !== 6'd51)
            fail($sformatf("readback on SDO: expected %0d, seen %0d (%b)", 6'd51, readback, readback));
        expect_code("D during readback", 6'd51);
        expect_changes("D during readback", start, 0);
        update();
        expect_code("load after readback", 6'd12);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD * 1000);
        $display("FAIL bench did not finish within %0d cycles", 1000);
        $fatal(1);
    end

endmodule
