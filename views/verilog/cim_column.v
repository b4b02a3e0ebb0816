// =============================================================================
// cim_column.v : behavioural model of the 16-row CIM column
// =============================================================================

`timescale 1ps/1ps

module cim_column (
    input  X_15, X_14, X_13, X_12, X_11, X_10, X_9, X_8,
    input  X_7, X_6, X_5, X_4, X_3, X_2, X_1, X_0,
    input  PULSE,
    input  WWL_15, WWL_14, WWL_13, WWL_12, WWL_11, WWL_10, WWL_9, WWL_8,
    input  WWL_7, WWL_6, WWL_5, WWL_4, WWL_3, WWL_2, WWL_1, WWL_0,
    input  DIN,
    input  WE,
    input  PRE_N,
    input  SAMPLE,
    input  SAMPLE_N,
    output VOUT,        // analog, left undriven
    output DOUT,
    inout  VDD,
    inout  VSS
);

    // Least times of the protocol, as the transistor benches run it. The access
    // time covers the longest PULSE-to-DOUT delay in the tables of the Liberty files.
    parameter ACCESS_PS = 6000;             // PULSE rise to DOUT rise on a read of 1
    parameter PRECHARGE_PS = 1000;          // PRE_N low before a read
    parameter PRECHARGE_SAMPLE_PS = 4000;   // PRE_N low with the switch closed before an evaluation
    parameter SETTLE_PS = 200;              // PULSE fall to SAMPLE fall

    // SAMPLE and SAMPLE_N edges closer than this are taken as one switch edge
    parameter SKEW_PS = 50;

    // X crosses RBL on every row, so in an evaluation it must settle this long before the precharge ends and
    // stand until SAMPLE falls; the slowest Liberty corner needs X_SETUP_PS.
    parameter X_SETUP_PS = 1000;

    // -------------------------------------------------------------------------
    // Delays of the typical Liberty (tt 27 C, 50 ps edges, 2 fF on DOUT)
    // -------------------------------------------------------------------------
    // For back-annotation only. Icarus leaves the block out without -gspecify,
    // and the model's own DOUT waits for ACCESS_PS.

    specify
        specparam READ_DELAY_PS = 3424, PRECHARGE_DELAY_PS = 374;
        (posedge PULSE => (DOUT +: 1'b1)) = READ_DELAY_PS;
        (negedge PRE_N => (DOUT +: 1'b0)) = PRECHARGE_DELAY_PS;
    endspecify

    // -------------------------------------------------------------------------
    // Inputs as vectors, row i in bit i
    // -------------------------------------------------------------------------

    wire [15:0] x   = {X_15, X_14, X_13, X_12, X_11, X_10, X_9, X_8,
                       X_7, X_6, X_5, X_4, X_3, X_2, X_1, X_0};
    wire [15:0] wwl = {WWL_15, WWL_14, WWL_13, WWL_12, WWL_11, WWL_10, WWL_9, WWL_8,
                       WWL_7, WWL_6, WWL_5, WWL_4, WWL_3, WWL_2, WWL_1, WWL_0};
    wire powered = (VDD === 1'b1) && (VSS === 1'b0);

    // The switch state lags its controls by SKEW_PS, which filters the skew between them.
    localparam CLOSED = 2'b10, OPEN = 2'b01;
    wire [1:0] switch_control = {SAMPLE, SAMPLE_N};
    wire [1:0] switch;
    assign #(SKEW_PS) switch = switch_control;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    reg [15:0] weight;          // stored bits
    reg        charging;        // PRE_N low with no pulse on
    reg        fresh;           // RBL precharged since the last pulse
    reg        pulsing;         // a pulse is on
    reg        reading;         // this pulse is a memory read (switch open)
    reg        broken;          // the protocol was broken during this pulse
    reg        waiting;         // a read of 1 waits for its access time
    reg [4:0]  products;        // products on C_S since its precharge
    reg [4:0]  count;           // products held by C_S, read by cim_column_count
    reg        dout;
    time       charge_start;
    time       closed_since;
    time       pulse_end;
    time       x_changed;
    integer    pulse_serial;
    integer    access_serial;

    assign DOUT = powered ? dout : 1'bx;

    initial begin
        weight = 16'bx;
        charging = 1'b0;
        fresh = 1'b0;
        pulsing = 1'b0;
        reading = 1'b0;
        broken = 1'b0;
        waiting = 1'b0;
        products = 5'bx;
        count = 5'bx;
        dout = 1'bx;
        charge_start = 0;
        closed_since = 0;
        pulse_end = 0;
        x_changed = 0;
        pulse_serial = 0;
        access_serial = 0;
    end

    function [4:0] ones(input [15:0] bits);
        integer row;
        begin
            ones = 5'd0;
            for (row = 0; row < 16; row = row + 1)
                ones = ones + bits[row];
        end
    endfunction

    function known(input [15:0] bits);
        known = (^bits !== 1'bx);
    endfunction

    // A break while a pulse is on voids what that pulse makes.
    task break_pulse;
        begin
            broken = 1'b1;
            waiting = 1'b0;
            dout = 1'bx;
            if (!reading)
                products = 5'bx;
        end
    endtask

    // One row read alone: RBL falls through its read stack when it holds 1,
    // and the sense inverter turns DOUT after the access time.
    task read_start;
        begin
            if (ones(x) > 5'd1)
                dout = 1'bx;
            else if (ones(x) == 5'd1) begin
                case (|(x & weight))
                    1'b1: begin
                        dout = 1'bx;
                        waiting = 1'b1;
                        access_serial <= #(ACCESS_PS) pulse_serial;
                    end
                    1'b0: ;
                    default: dout = 1'bx;
                endcase
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Supply
    // -------------------------------------------------------------------------

    always @(powered)
        if (!powered) begin
            weight = 16'bx;
            products = 5'bx;
            count = 5'bx;
            dout = 1'bx;
            fresh = 1'b0;
            charging = 1'b0;
            if (pulsing)
                break_pulse;
        end

    // -------------------------------------------------------------------------
    // Write: DIN into every row whose WWL is high while WE is high
    // -------------------------------------------------------------------------

    always @(wwl or WE or DIN or powered) begin : write
        integer row;
        if (powered)
            for (row = 0; row < 16; row = row + 1)
                if (wwl[row] === 1'b1 && WE === 1'b1)
                    weight[row] = (DIN === 1'b1) ? 1'b1 : (DIN === 1'b0) ? 1'b0 : 1'bx;
                else if (wwl[row] !== 1'b0 && WE !== 1'b0)
                    weight[row] = 1'bx;
    end

    // -------------------------------------------------------------------------
    // Precharge: RBL to VDD, and C_S with it while the switch is closed
    // -------------------------------------------------------------------------

    always @(PRE_N or switch or pulsing or powered)
        if (PRE_N === 1'b0 && !pulsing && powered) begin
            if (!charging) begin
                charging = 1'b1;
                charge_start = $time;
            end
            fresh = 1'b0;
            dout = 1'b0;
            if (switch == CLOSED)
                products = 5'bx;
        end else if (PRE_N === 1'b1 && charging) begin
            charging = 1'b0;
            fresh = ($time - charge_start >= PRECHARGE_PS);
            if (!fresh)
                dout = 1'bx;
            if (switch == CLOSED)
                products = ($time - ((closed_since - SKEW_PS > charge_start) ? closed_since - SKEW_PS : charge_start)
                            >= PRECHARGE_SAMPLE_PS && $time - x_changed >= X_SETUP_PS) ? 5'd0 : 5'bx;
        end else if (PRE_N !== 1'b1 && PRE_N !== 1'b0) begin
            charging = 1'b0;
            fresh = 1'b0;
            dout = 1'bx;
            products = 5'bx;
        end

    // -------------------------------------------------------------------------
    // Sampling switch: C_S follows RBL while closed and holds its count once open
    // -------------------------------------------------------------------------

    always @(switch)
        if (switch == CLOSED) begin
            closed_since = $time;
            count = 5'bx;
            products = 5'bx;
        end else if (switch == OPEN) begin
            count = (pulsing || $time - SKEW_PS - pulse_end < SETTLE_PS) ? 5'bx : products;
        end else begin
            count = 5'bx;
            products = 5'bx;
        end

    // -------------------------------------------------------------------------
    // Pulse: an evaluation with the switch closed, a memory read with it open
    // -------------------------------------------------------------------------

    always @(PULSE)
        if (PULSE === 1'b1) begin
            pulse_serial = pulse_serial + 1;
            charging = 1'b0;
            reading = (switch == OPEN);
            broken = !(powered && fresh && PRE_N === 1'b1 && wwl === 16'd0 && known(x)
                       && (switch == OPEN || switch == CLOSED));
            fresh = 1'b0;
            waiting = 1'b0;
            if (broken)
                break_pulse;
            else if (reading)
                read_start;
            else begin
                products = products + ones(x & weight);
                if ((x & weight) !== 16'd0)
                    dout = 1'bx;
            end
            pulsing = 1'b1;
        end else begin
            if (pulsing && (waiting || PULSE !== 1'b0))
                break_pulse;
            if (PULSE !== 1'b0)
                fresh = 1'b0;
            pulse_end = $time;
            pulsing = 1'b0;
        end

    // a read of 1 that lasted its access time
    always @(access_serial)
        if (access_serial == pulse_serial && pulsing && waiting && !broken) begin
            dout = 1'b1;
            waiting = 1'b0;
        end

    // Any change of the row inputs, the write wordlines, PRE_N or the switch
    // while the pulse is on is a break.
    always @(x or wwl or PRE_N or switch)
        if (pulsing && !broken)
            break_pulse;

    // An X edge after the precharge, with the switch closed, couples onto RBL and C_S.
    always @(x) begin
        x_changed = $time;
        if (PRE_N === 1'b1 && switch == CLOSED && !pulsing)
            products = 5'bx;
    end

endmodule
