// =============================================================================
// cim_array16x8_count.v : array model with each column's count
// =============================================================================

`timescale 1ps/1ps

module cim_array16x8_count #(
    parameter ACCESS_PS = 6000,
    parameter X_SETUP_PS = 1000
) (
    input              X_15, X_14, X_13, X_12, X_11, X_10, X_9, X_8,
    input              X_7, X_6, X_5, X_4, X_3, X_2, X_1, X_0,
    input              PULSE,
    input              WWL_15, WWL_14, WWL_13, WWL_12, WWL_11, WWL_10, WWL_9, WWL_8,
    input              WWL_7, WWL_6, WWL_5, WWL_4, WWL_3, WWL_2, WWL_1, WWL_0,
    input              DIN_7, DIN_6, DIN_5, DIN_4, DIN_3, DIN_2, DIN_1, DIN_0,
    input              WE_7, WE_6, WE_5, WE_4, WE_3, WE_2, WE_1, WE_0,
    input              PRE_N,
    input              SAMPLE,
    input              SAMPLE_N,
    output             VOUT_7, VOUT_6, VOUT_5, VOUT_4, VOUT_3, VOUT_2, VOUT_1, VOUT_0,
    output             DOUT_7, DOUT_6, DOUT_5, DOUT_4, DOUT_3, DOUT_2, DOUT_1, DOUT_0,
    inout              VDD,
    inout              VSS,
    output [7:0][4:0]  COUNT            // packed, SystemVerilog (iverilog -g2012)
);

    cim_array16x8 #(.ACCESS_PS(ACCESS_PS), .X_SETUP_PS(X_SETUP_PS)) core (
        .X_15(X_15), .X_14(X_14), .X_13(X_13), .X_12(X_12),
        .X_11(X_11), .X_10(X_10), .X_9(X_9), .X_8(X_8),
        .X_7(X_7), .X_6(X_6), .X_5(X_5), .X_4(X_4),
        .X_3(X_3), .X_2(X_2), .X_1(X_1), .X_0(X_0),
        .PULSE(PULSE),
        .WWL_15(WWL_15), .WWL_14(WWL_14), .WWL_13(WWL_13), .WWL_12(WWL_12),
        .WWL_11(WWL_11), .WWL_10(WWL_10), .WWL_9(WWL_9), .WWL_8(WWL_8),
        .WWL_7(WWL_7), .WWL_6(WWL_6), .WWL_5(WWL_5), .WWL_4(WWL_4),
        .WWL_3(WWL_3), .WWL_2(WWL_2), .WWL_1(WWL_1), .WWL_0(WWL_0),
        .DIN_7(DIN_7), .DIN_6(DIN_6), .DIN_5(DIN_5), .DIN_4(DIN_4),
        .DIN_3(DIN_3), .DIN_2(DIN_2), .DIN_1(DIN_1), .DIN_0(DIN_0),
        .WE_7(WE_7), .WE_6(WE_6), .WE_5(WE_5), .WE_4(WE_4),
        .WE_3(WE_3), .WE_2(WE_2), .WE_1(WE_1), .WE_0(WE_0),
        .PRE_N(PRE_N), .SAMPLE(SAMPLE), .SAMPLE_N(SAMPLE_N),
        .VOUT_7(VOUT_7), .VOUT_6(VOUT_6), .VOUT_5(VOUT_5), .VOUT_4(VOUT_4),
        .VOUT_3(VOUT_3), .VOUT_2(VOUT_2), .VOUT_1(VOUT_1), .VOUT_0(VOUT_0),
        .DOUT_7(DOUT_7), .DOUT_6(DOUT_6), .DOUT_5(DOUT_5), .DOUT_4(DOUT_4),
        .DOUT_3(DOUT_3), .DOUT_2(DOUT_2), .DOUT_1(DOUT_1), .DOUT_0(DOUT_0),
        .VDD(VDD), .VSS(VSS)
    );

    genvar c;
    generate
        for (c = 0; c < 8; c = c + 1) begin : counts
            assign COUNT[c] = core.columns[c].column.count;
        end
    endgenerate

endmodule
