// =============================================================================
// cim_column_tb.v : testbench of the column models under iverilog
// =============================================================================

`timescale 1ps/1ps

module cim_column_tb;

    localparam ACCESS_PS = 6000;
    localparam T_PULSE_PS = 145;
    localparam X_SETUP_PS = 1000;

    reg  [15:0] x = 16'd0;
    reg  [15:0] wwl = 16'd0;
    reg         pulse = 1'b0, din = 1'b0, we = 1'b0, pre_n = 1'b1, sample = 1'b0, sample_n = 1'b1;
    reg         vdd = 1'b1, vss = 1'b0;
    wire        VDD = vdd, VSS = vss;
    wire        vout, dout;
    wire [4:0]  count;
    integer     checks = 0, failures = 0;
    integer     row, code;
    reg  [15:0] stored;

    cim_column_count #(.ACCESS_PS(ACCESS_PS), .X_SETUP_PS(X_SETUP_PS)) dut (
        .X_15(x[15]), .X_14(x[14]), .X_13(x[13]), .X_12(x[12]),
        .X_11(x[11]), .X_10(x[10]), .X_9(x[9]), .X_8(x[8]),
        .X_7(x[7]), .X_6(x[6]), .X_5(x[5]), .X_4(x[4]),
        .X_3(x[3]), .X_2(x[2]), .X_1(x[1]), .X_0(x[0]),
        .PULSE(pulse),
        .WWL_15(wwl[15]), .WWL_14(wwl[14]), .WWL_13(wwl[13]), .WWL_12(wwl[12]),
        .WWL_11(wwl[11]), .WWL_10(wwl[10]), .WWL_9(wwl[9]), .WWL_8(wwl[8]),
        .WWL_7(wwl[7]), .WWL_6(wwl[6]), .WWL_5(wwl[5]), .WWL_4(wwl[4]),
        .WWL_3(wwl[3]), .WWL_2(wwl[2]), .WWL_1(wwl[1]), .WWL_0(wwl[0]),
        .DIN(din), .WE(we), .PRE_N(pre_n), .SAMPLE(sample), .SAMPLE_N(sample_n),
        .VOUT(vout), .DOUT(dout), .VDD(VDD), .VSS(VSS), .COUNT(count)
    );

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task check_count(input [4:0] want, input [8*48:1] what);
        begin
            checks = checks + 1;
            if (count !== want) begin
                failures = failures + 1;
                $display("FAIL %0s: COUNT %b, expected %b", what, count, want);
            end
        end
    endtask

    task check_dout(input want, input [8*48:1] what);
        begin
            checks = checks + 1;
            if (dout !== want) begin
                failures = failures + 1;
                $display("FAIL %0s: DOUT %b, expected %b", what, dout, want);
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Cycles, as the transistor benches time them
    // -------------------------------------------------------------------------

    task write(input integer target, input value, input enable);
        begin
            din = value;
            we = enable;
            #300 wwl[target] = 1'b1;
            #1200 wwl[target] = 1'b0;
            #200 we = 1'b0;
            #300;
        end
    endtask

    task write_all(input [15:0] word);
        begin
            for (row = 0; row < 16; row = row + 1)
                write(row, word[row], 1'b1);
        end
    endtask

    // precharge with the switch closed, pulse, settle, and open the switch
    task evaluate_timed(input [15:0] vector, input integer precharge, input integer settle);
        begin
            sample = 1'b1;
            sample_n = 1'b0;
            pre_n = 1'b0;
            #100 x = vector;
            #(precharge - 100) pre_n = 1'b1;
            #100 pulse = 1'b1;
            #(T_PULSE_PS) pulse = 1'b0;
            #(settle) sample = 1'b0;
            sample_n = 1'b1;
            #100 x = 16'd0;
            #200;
        end
    endtask

    // as evaluate, with X changing from first to last lead before the precharge ends
    task evaluate_settled(input [15:0] first, input [15:0] last, input integer lead);
        begin
            sample = 1'b1;
            sample_n = 1'b0;
            pre_n = 1'b0;
            #100 x = first;
            #(3900 - lead) x = last;
            #(lead) pre_n = 1'b1;
            #100 pulse = 1'b1;
            #(T_PULSE_PS) pulse = 1'b0;
            #200 sample = 1'b0;
            sample_n = 1'b1;
            #100 x = 16'd0;
            #200;
        end
    endtask

    task evaluate(input [15:0] vector);
        evaluate_timed(vector, 4000, 200);
    endtask

    task read(input integer target, input integer width);
        begin
            pre_n = 1'b0;
            #400 x[target] = 1'b1;
            #600 pre_n = 1'b1;
            #100 pulse = 1'b1;
            #(width - 100);
        end
    endtask

    task read_end;
        begin
            #100 pulse = 1'b0;
            #200 x = 16'd0;
            #200;
        end
    endtask

    task read_row(input integer target, input want, input [8*48:1] what);
        begin
            read(target, ACCESS_PS + 500);
            check_dout(want, what);
            read_end;
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        #100;
        check_count(5'bx, "count before any evaluation");
        check_dout(1'bx, "DOUT before any precharge");

        // every code on a column of ones
        write_all(16'hffff);
        for (code = 0; code <= 16; code = code + 1) begin
            evaluate((code == 16) ? 16'hffff : (16'd1 << code) - 16'd1);
            check_count(code, "code on ones");
        end

        // COUNT is unknown while the switch follows RBL
        sample = 1'b1;
        sample_n = 1'b0;
        #200 check_count(5'bx, "switch closed");
        sample = 1'b0;
        sample_n = 1'b1;
        #200;

        // each row alone, as weight and as input
        for (row = 0; row < 16; row = row + 1) begin : alone
            integer target;
            target = row;
            write_all(16'd1 << target);
            evaluate(16'hffff);
            check_count(5'd1, "one weight, every input");
            evaluate(~(16'd1 << target));
            check_count(5'd0, "one weight, its input low");
            read_row(target, 1'b1, "read of the one weight");
            read_row((target + 1) % 16, 1'b0, "read beside the one weight");
            row = target;
        end

        // checkerboard
        write_all(16'haaaa);
        for (row = 0; row < 16; row = row + 1) begin : board
            integer target;
            target = row;
            read_row(target, target % 2, "checkerboard read");
            row = target;
        end
        evaluate(16'hffff);
        check_count(5'd8, "checkerboard, every input");
        evaluate(16'h5555);
        check_count(5'd0, "checkerboard, inputs on the zeros");
        evaluate(16'haaaa);
        check_count(5'd8, "checkerboard, inputs on the ones");
        evaluate(16'h00f0);
        check_count(5'd2, "checkerboard, rows 4 to 7");

        // march: zeros, then up reading 0 and writing 1, then down reading 1 and writing 0
        write_all(16'h0000);
        for (row = 0; row < 16; row = row + 1) begin : up
            integer target;
            target = row;
            read_row(target, 1'b0, "march up, read 0");
            write(target, 1'b1, 1'b1);
            read_row(target, 1'b1, "march up, read 1");
            row = target;
        end
        for (row = 15; row >= 0; row = row - 1) begin : down
            integer target;
            target = row;
            read_row(target, 1'b1, "march down, read 1");
            write(target, 1'b0, 1'b1);
            read_row(target, 1'b0, "march down, read 0");
            row = target;
        end
        evaluate(16'hffff);
        check_count(5'd0, "march ends in zeros");

        // a write with WE low changes nothing
        write_all(16'h00ff);
        write(3, 1'b0, 1'b0);
        write(12, 1'b1, 1'b0);
        read_row(3, 1'b1, "WE low keeps a 1");
        read_row(12, 1'b0, "WE low keeps a 0");
        evaluate(16'hffff);
        check_count(5'd8, "WE low, count kept");

        // two rows on a read, holding 1 and 1, then 1 and 0
        pre_n = 1'b0;
        #400 x = 16'h0024;
        #600 pre_n = 1'b1;
        #100 pulse = 1'b1;
        #(ACCESS_PS + 400) check_dout(1'bx, "two X high on a read, ones");
        read_end;
        pre_n = 1'b0;
        #400 x = 16'h1004;
        #600 pre_n = 1'b1;
        #100 pulse = 1'b1;
        #(ACCESS_PS + 400) check_dout(1'bx, "two X high on a read, 1 and 0");
        read_end;
        read(2, ACCESS_PS + 500);
        check_dout(1'b1, "read after two X high");
        read_end;

        // a read pulse shorter than the access time
        read(2, ACCESS_PS - 500);
        check_dout(1'bx, "read pulse short of the access time");
        read_end;
        check_dout(1'bx, "after the short read pulse");
        read(12, 1000);
        check_dout(1'b0, "short read of a 0");
        read_end;

        // WWL during an evaluation
        sample = 1'b1;
        sample_n = 1'b0;
        pre_n = 1'b0;
        #100 x = 16'hffff;
        #3900 pre_n = 1'b1;
        #100 pulse = 1'b1;
        #50 wwl[9] = 1'b1;
        #(T_PULSE_PS - 50) pulse = 1'b0;
        wwl[9] = 1'b0;
        #200 sample = 1'b0;
        sample_n = 1'b1;
        #100 x = 16'd0;
        #200 check_count(5'bx, "WWL during the pulse");
        evaluate(16'hffff);
        check_count(5'd8, "evaluation after the WWL break");

        // WWL high at the pulse's start, with WE low so that nothing is written
        wwl[14] = 1'b1;
        evaluate(16'h00ff);
        check_count(5'bx, "WWL high at the pulse");
        wwl[14] = 1'b0;
        evaluate(16'h00ff);
        check_count(5'd8, "evaluation after WWL falls");

        // a pulse while PRE_N is low
        sample = 1'b1;
        sample_n = 1'b0;
        pre_n = 1'b0;
        #100 x = 16'h000f;
        #3900 pulse = 1'b1;
        #(T_PULSE_PS) pulse = 1'b0;
        #100 pre_n = 1'b1;
        #100 sample = 1'b0;
        sample_n = 1'b1;
        #100 x = 16'd0;
        #200 check_count(5'bx, "pulse with PRE_N low");

        // a second pulse without a precharge
        evaluate(16'h0003);
        check_count(5'd2, "evaluation before the unprecharged pulse");
        sample = 1'b1;
        sample_n = 1'b0;
        #100 x = 16'h0003;
        #100 pulse = 1'b1;
        #(T_PULSE_PS) pulse = 1'b0;
        #200 sample = 1'b0;
        sample_n = 1'b1;
        #100 x = 16'd0;
        #200 check_count(5'bx, "pulse without a precharge");

        // X changes while the pulse is on
        sample = 1'b1;
        sample_n = 1'b0;
        pre_n = 1'b0;
        #100 x = 16'h000f;
        #3900 pre_n = 1'b1;
        #100 pulse = 1'b1;
        #50 x = 16'h00ff;
        #(T_PULSE_PS - 50) pulse = 1'b0;
        #200 sample = 1'b0;
        sample_n = 1'b1;
        #100 x = 16'd0;
        #200 check_count(5'bx, "X changes during the pulse");

        // X settled just long enough before the precharge ends, then too late
        evaluate(16'h000f);
        check_count(5'd4, "evaluation before the X setup breaks");
        evaluate_settled(16'h000f, 16'h000f, X_SETUP_PS);
        check_count(5'd4, "X settled X_SETUP_PS before the precharge ends");
        evaluate_settled(16'h00ff, 16'h000f, X_SETUP_PS - 1);
        check_count(5'bx, "X settled 1 ps short of X_SETUP_PS");

        // X changes after the precharge, before the pulse
        sample = 1'b1;
        sample_n = 1'b0;
        pre_n = 1'b0;
        #100 x = 16'h00ff;
        #3900 pre_n = 1'b1;
        #50 x = 16'h000f;
        #50 pulse = 1'b1;
        #(T_PULSE_PS) pulse = 1'b0;
        #200 sample = 1'b0;
        sample_n = 1'b1;
        #100 x = 16'd0;
        #200 check_count(5'bx, "X changes between the precharge and the pulse");

        // X changes in the settle, with the switch still closed
        sample = 1'b1;
        sample_n = 1'b0;
        pre_n = 1'b0;
        #100 x = 16'h000f;
        #3900 pre_n = 1'b1;
        #100 pulse = 1'b1;
        #(T_PULSE_PS) pulse = 1'b0;
        #100 x = 16'd0;
        #100 sample = 1'b0;
        sample_n = 1'b1;
        #200 check_count(5'bx, "X changes in the settle");
        evaluate(16'h000f);
        check_count(5'd4, "evaluation after the X setup breaks");

        // an unknown input row
        evaluate(16'b0000_0000_0z00_1111);
        check_count(5'bx, "X floating on a row");

        // SAMPLE_N not the complement of SAMPLE
        evaluate(16'h000f);
        check_count(5'd4, "evaluation before the switch break");
        sample_n = 1'b0;
        #200 check_count(5'bx, "SAMPLE and SAMPLE_N both low");
        sample_n = 1'b1;
        #200 check_count(5'bx, "switch open again without an evaluation");
        evaluate(16'h000f);
        check_count(5'd4, "evaluation after the switch break");

        // a precharge too short for C_S
        evaluate_timed(16'h000f, 2500, 200);
        check_count(5'bx, "precharge short for C_S");

        // a precharge too short for a read
        pre_n = 1'b0;
        #200 x[2] = 1'b1;
        #300 pre_n = 1'b1;
        #50 check_dout(1'bx, "DOUT after a short precharge");
        #50 pulse = 1'b1;
        #(ACCESS_PS + 400) check_dout(1'bx, "read after a short precharge");
        read_end;

        // SAMPLE falls before the charge has settled
        evaluate_timed(16'h000f, 4000, 50);
        check_count(5'bx, "SAMPLE falls before the settle");
        evaluate(16'h000f);
        check_count(5'd4, "evaluation after the timing breaks");

        // an unknown DIN spoils only its own row
        write(6, 1'bx, 1'b1);
        evaluate(16'h00bf);
        check_count(5'd7, "unknown weight with its input low");
        evaluate(16'h00ff);
        check_count(5'bx, "unknown weight with its input high");
        read_row(6, 1'bx, "read of the unknown weight");
        write(6, 1'b1, 1'b1);
        evaluate(16'h00ff);
        check_count(5'd8, "weight written again");

        // supply lost and back
        vdd = 1'b0;
        #200 check_dout(1'bx, "DOUT without VDD");
        check_count(5'bx, "COUNT without VDD");
        vdd = 1'b1;
        #200 evaluate(16'h0001);
        check_count(5'bx, "weights lost with VDD");
        write_all(16'h0f0f);
        evaluate(16'hffff);
        check_count(5'd8, "written again after the supply");

        if (failures == 0)
            $display("PASS cim_column_tb: %0d checks", checks);
        else
            $display("FAIL cim_column_tb: %0d of %0d checks failed", failures, checks);
        $finish;
    end

endmodule
