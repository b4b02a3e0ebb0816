// =============================================================================
// cim_array16x8_tb.v : testbench of the array models under iverilog
// =============================================================================

`timescale 1ps/1ps

module cim_array16x8_tb;

    localparam ACCESS_PS = 6000;
    localparam T_PULSE_PS = 145;

    reg  [15:0]      x = 16'd0;
    reg  [15:0]      wwl = 16'd0;
    reg  [7:0]       din = 8'd0, we = 8'd0;
    reg              pulse = 1'b0, pre_n = 1'b1, sample = 1'b0, sample_n = 1'b1;
    wire             VDD = 1'b1, VSS = 1'b0;
    wire [7:0]       vout, dout;
    wire [7:0][4:0]  count;
    reg  [15:0]      stored [0:7];
    integer          checks = 0, failures = 0;
    integer          row, column;

    cim_array16x8_count #(.ACCESS_PS(ACCESS_PS)) dut (
        .X_15(x[15]), .X_14(x[14]), .X_13(x[13]), .X_12(x[12]),
        .X_11(x[11]), .X_10(x[10]), .X_9(x[9]), .X_8(x[8]),
        .X_7(x[7]), .X_6(x[6]), .X_5(x[5]), .X_4(x[4]),
        .X_3(x[3]), .X_2(x[2]), .X_1(x[1]), .X_0(x[0]),
        .PULSE(pulse),
        .WWL_15(wwl[15]), .WWL_14(wwl[14]), .WWL_13(wwl[13]), .WWL_12(wwl[12]),
        .WWL_11(wwl[11]), .WWL_10(wwl[10]), .WWL_9(wwl[9]), .WWL_8(wwl[8]),
        .WWL_7(wwl[7]), .WWL_6(wwl[6]), .WWL_5(wwl[5]), .WWL_4(wwl[4]),
        .WWL_3(wwl[3]), .WWL_2(wwl[2]), .WWL_1(wwl[1]), .WWL_0(wwl[0]),
        .DIN_7(din[7]), .DIN_6(din[6]), .DIN_5(din[5]), .DIN_4(din[4]),
        .DIN_3(din[3]), .DIN_2(din[2]), .DIN_1(din[1]), .DIN_0(din[0]),
        .WE_7(we[7]), .WE_6(we[6]), .WE_5(we[5]), .WE_4(we[4]),
        .WE_3(we[3]), .WE_2(we[2]), .WE_1(we[1]), .WE_0(we[0]),
        .PRE_N(pre_n), .SAMPLE(sample), .SAMPLE_N(sample_n),
        .VOUT_7(vout[7]), .VOUT_6(vout[6]), .VOUT_5(vout[5]), .VOUT_4(vout[4]),
        .VOUT_3(vout[3]), .VOUT_2(vout[2]), .VOUT_1(vout[1]), .VOUT_0(vout[0]),
        .DOUT_7(dout[7]), .DOUT_6(dout[6]), .DOUT_5(dout[5]), .DOUT_4(dout[4]),
        .DOUT_3(dout[3]), .DOUT_2(dout[2]), .DOUT_1(dout[1]), .DOUT_0(dout[0]),
        .VDD(VDD), .VSS(VSS), .COUNT(count)
    );

    // -------------------------------------------------------------------------
    // Checks against the stored words
    // -------------------------------------------------------------------------

    function [4:0] expected(input [15:0] bits, input [15:0] vector);
        integer index;
        begin
            expected = 5'd0;
            for (index = 0; index < 16; index = index + 1)
                expected = expected + (bits[index] & vector[index]);
        end
    endfunction

    task check_counts(input [15:0] vector, input [8*40:1] what);
        integer c;
        begin
            for (c = 0; c < 8; c = c + 1) begin
                checks = checks + 1;
                if (count[c] !== expected(stored[c], vector)) begin
                    failures = failures + 1;
                    $display("FAIL %0s, column %0d: COUNT %b, expected %0d", what, c, count[c],
                             expected(stored[c], vector));
                end
            end
        end
    endtask

    task check_douts(input [7:0] want, input [8*40:1] what);
        begin
            checks = checks + 1;
            if (dout !== want) begin
                failures = failures + 1;
                $display("FAIL %0s: DOUT %b, expected %b", what, dout, want);
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Cycles
    // -------------------------------------------------------------------------

    task write(input integer target, input [7:0] word, input [7:0] enables);
        integer c;
        begin
            din = word;
            we = enables;
            #300 wwl[target] = 1'b1;
            #1200 wwl[target] = 1'b0;
            #200 we = 8'd0;
            #300;
            for (c = 0; c < 8; c = c + 1)
                if (enables[c])
                    stored[c][target] = word[c];
        end
    endtask

    task evaluate(input [15:0] vector);
        begin
            sample = 1'b1;
            sample_n = 1'b0;
            pre_n = 1'b0;
            #100 x = vector;
            #3900 pre_n = 1'b1;
            #100 pulse = 1'b1;
            #(T_PULSE_PS) pulse = 1'b0;
            #200 sample = 1'b0;
            sample_n = 1'b1;
            #100 x = 16'd0;
            #200;
        end
    endtask

    task read(input integer target);
        integer c;
        reg [7:0] word;
        begin
            for (c = 0; c < 8; c = c + 1)
                word[c] = stored[c][target];
            pre_n = 1'b0;
            #400 x[target] = 1'b1;
            #600 pre_n = 1'b1;
            #100 pulse = 1'b1;
            #(ACCESS_PS + 400) check_douts(word, "read");
            #100 pulse = 1'b0;
            #200 x = 16'd0;
            #200;
        end
    endtask

    function [7:0] checkerboard(input integer target);
        checkerboard = target % 2 ? 8'haa : 8'h55;
    endfunction

    function [7:0] march(input integer target);
        march = 8'b11 << (2 * (target % 4));
    endfunction

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        #100;

        // checkerboard in every row
        for (row = 0; row < 16; row = row + 1)
            write(row, checkerboard(row), 8'hff);
        for (row = 0; row < 16; row = row + 1)
            read(row);
        evaluate(16'hffff);
        check_counts(16'hffff, "checkerboard, every input");
        evaluate(16'h0f0f);
        check_counts(16'h0f0f, "checkerboard, two nibbles");

        // march of a pair of ones across the columns
        for (row = 0; row < 16; row = row + 1)
            write(row, march(row), 8'hff);
        for (row = 15; row >= 0; row = row - 1)
            read(row);
        evaluate(16'h1357);
        check_counts(16'h1357, "march");

        // each column its own count
        for (row = 0; row < 16; row = row + 1)
            for (column = 0; column < 8; column = column + 1)
                write(row, (row < 2 * column + 1) ? 8'hff : 8'h00, 8'd1 << column);
        for (row = 0; row <= 16; row = row + 1) begin
            evaluate((row == 16) ? 16'hffff : (16'd1 << row) - 16'd1);
            check_counts((row == 16) ? 16'hffff : (16'd1 << row) - 16'd1, "staircase");
        end

        // a write reaches only the columns with WE high
        write(5, 8'h00, 8'hff);
        write(5, 8'hff, 8'h5a);
        read(5);
        evaluate(16'h0020);
        check_counts(16'h0020, "row 5, WE on four columns");

        // two rows on a read give X in every column
        pre_n = 1'b0;
        #400 x = 16'h0021;
        #600 pre_n = 1'b1;
        #100 pulse = 1'b1;
        #(ACCESS_PS + 400) check_douts(8'hxx, "two X high on a read");
        #100 pulse = 1'b0;
        #200 x = 16'd0;
        #200;
        read(0);

        if (failures == 0)
            $display("PASS cim_array16x8_tb: %0d checks", checks);
        else
            $display("FAIL cim_array16x8_tb: %0d of %0d checks failed", failures, checks);
        $finish;
    end

endmodule
