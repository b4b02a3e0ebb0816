// =============================================================================
// cim_column_count.v : column model with the held count as COUNT
// =============================================================================

`timescale 1ps/1ps

module cim_column_count #(
    parameter ACCESS_PS = 6000,
    parameter X_SETUP_PS = 1000
) (
    input        X_15, X_14, X_13, X_12, X_11, X_10, X_9, X_8,
    input        X_7, X_6, X_5, X_4, X_3, X_2, X_1, X_0,
    input        PULSE,
    input        WWL_15, WWL_14, WWL_13, WWL_12, WWL_11, WWL_10, WWL_9, WWL_8,
    input        WWL_7, WWL_6, WWL_5, WWL_4, WWL_3, WWL_2, WWL_1, WWL_0,
    input        DIN,
    input        WE,
    input        PRE_N,
    input        SAMPLE,
    input        SAMPLE_N,
    output       VOUT,
    output       DOUT,
    inout        VDD,
    inout        VSS,
    output [4:0] COUNT
);

    cim_column #(.ACCESS_PS(ACCESS_PS), .X_SETUP_PS(X_SETUP_PS)) core (
        .X_15(X_15), .X_14(X_14), .X_13(X_13), .X_12(X_12),
        .X_11(X_11), .X_10(X_10), .X_9(X_9), .X_8(X_8),
        .X_7(X_7), .X_6(X_6), .X_5(X_5), .X_4(X_4),
        .X_3(X_3), .X_2(X_2), .X_1(X_1), .X_0(X_0),
        .PULSE(PULSE),
        .WWL_15(WWL_15), .WWL_14(WWL_14), .WWL_13(WWL_13), .WWL_12(WWL_12),
        .WWL_11(WWL_11), .WWL_10(WWL_10), .WWL_9(WWL_9), .WWL_8(WWL_8),
        .WWL_7(WWL_7), .WWL_6(WWL_6), .WWL_5(WWL_5), .WWL_4(WWL_4),
        .WWL_3(WWL_3), .WWL_2(WWL_2), .WWL_1(WWL_1), .WWL_0(WWL_0),
        .DIN(DIN), .WE(WE), .PRE_N(PRE_N), .SAMPLE(SAMPLE), .SAMPLE_N(SAMPLE_N),
        .VOUT(VOUT), .DOUT(DOUT), .VDD(VDD), .VSS(VSS)
    );

    // held from SAMPLE's fall until SAMPLE rises again
    assign COUNT = core.count;

endmodule
