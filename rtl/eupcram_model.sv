module eupcram_model #(
    parameter real vdd = 1.8,
    parameter real pump_ratio = 4.835,
    parameter real return_gain = 1.018,
    parameter real line_ff = 48.01,
    parameter real line_slope = 0.275,
    parameter real flip_droop_fast = 0.115,
    parameter real flip_droop_recycle = 0.093,
    parameter real column_leak_na = -0.15,
    parameter real period_ns = 5.0,
    parameter real access_ns = 3.3,
    parameter bit  report_writes = 1'b0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       req,
    input  logic       we,
    input  logic       mode,
    input  logic [5:0] addr,
    input  logic [3:0] din,
    output logic [3:0] dout,
    output logic       ready
);

    timeunit 1ns;
    timeprecision 1ps;

    logic [5:0] a;
    logic [3:0] d;
    logic       pre_n;
    logic       col_en;
    logic       wl_en;
    logic       wen;
    logic       share;
    logic       recycle;
    logic       clear;
    logic       rd;

    eupcram_ctrl sequencer (
        .clk, .rst_n, .req, .we, .mode, .addr, .din, .ready,
        .a, .d, .pre_n, .col_en, .wl_en, .wen, .share, .recycle, .clear, .rd
    );

    // array, addr[5:2] row and addr[1:0] column
    logic [3:0] memory [64];

    // pump and written line of each bit, as fractions of vdd
    real pump_level [4];
    real line_level [4];
    logic [3:0] flipped;
    logic [3:0] writing;
    logic [3:0] recycling;

    // charge figures for the chip testbench
    real write_charge_fc [4];
    real write_ratio [4];
    real charge_fc;
    int unsigned writes;
    event write_done;

    // refill of a line from level v: C_b vdd ((1 - v) + k (1 - v)^2 / 2)
    function automatic real refill_fc(input real level);
        return line_ff * vdd * ((1.0 - level) + line_slope * (1.0 - level) * (1.0 - level) / 2.0);
    endfunction

    // the bit's four columns leak over the periods of a write
    function automatic real leak_fc(input int periods);
        return 4 * column_leak_na * periods * period_ns * 1e-3;
    endfunction

    function automatic real fast_write_fc();
        return refill_fc(0.0) + refill_fc(1.0 - flip_droop_fast) + leak_fc(2);
    endfunction

    initial begin
        charge_fc = 0.0;
        writes = 0;
        for (int b = 0; b < 4; b++) begin
            pump_level[b] = 0.0;
            line_level[b] = 1.0;
            write_charge_fc[b] = 0.0;
            write_ratio[b] = 0.0;
        end
        flipped = '0;
        writing = '0;
        recycling = '0;
    end

    // reset
    // A reset in the middle of a write drops its charge, since the written
    // line is precharged while rst_n is low and no write is reported.
    always @(negedge rst_n) begin
        for (int b = 0; b < 4; b++) begin
            pump_level[b] = 0.0;
            line_level[b] = 1.0;
        end
        flipped = '0;
        writing = '0;
        recycling = '0;
    end

    always @(posedge clear) begin
        for (int b = 0; b < 4; b++) pump_level[b] = 0.0;
    end

    // share: s = (1 + a x) / (1 + a), the capacitors in parallel end at s
    always @(posedge share) begin
        for (int b = 0; b < 4; b++) begin
            line_level[b] = (1.0 + pump_ratio * pump_level[b]) / (1.0 + pump_ratio);
            pump_level[b] = line_level[b];
        end
    end

    // write: the written line is grounded and the cell takes d
    always @(posedge wen) begin
        for (int b = 0; b < 4; b++) begin
            flipped[b] = memory[a][b] !== d[b];
            memory[a][b] = d[b];
            line_level[b] = 0.0;
        end
        writing = '1;
    end

    // return: r = g s, and x' = r / 2 on each capacitor of the series stack
    always @(posedge recycle) begin
        for (int b = 0; b < 4; b++) begin
            line_level[b] = return_gain * pump_level[b];
            pump_level[b] = line_level[b] / 2.0;
        end
        recycling = writing;
    end

    // precharge: the written line and, in a write that flips its cell, the high line are refilled
    always @(negedge pre_n) begin
        if (rst_n === 1'b1) begin
            for (int b = 0; b < 4; b++) begin : refill
                real droop;
                real charge;
                droop = recycling[b] ? flip_droop_recycle : flip_droop_fast;
                charge = refill_fc(line_level[b]);
                if (writing[b] && flipped[b]) charge += refill_fc(1.0 - droop);
                if (writing[b]) charge += leak_fc(recycling[b] ? 4 : 2);
                charge_fc += charge;
                line_level[b] = 1.0;
                if (writing[b]) begin
                    write_charge_fc[b] = charge;
                    write_ratio[b] = charge / fast_write_fc();
                    if (report_writes)
                        $display("eupcram_model: time_ns=%0.3f bit=%0d kind=%0s charge_fc=%0.4f ratio=%0.5f",
                                 $realtime, b, recycling[b] ? "recycle" : "fast", charge, write_ratio[b]);
                end
            end
            if (writing !== '0) begin
                writes++;
                -> write_done;
            end
            flipped = '0;
            writing = '0;
            recycling = '0;
        end
    end

    // read: dout holds until the next read and is 0 from reset on
    logic [3:0] held;
    int unsigned releases = 0;

    assign dout = rst_n === 1'b0 ? '0 : held;

    // A reset pulse shorter than the access still cancels the access in flight,
    // because the release moves the epoch on.
    always @(posedge rst_n) begin
        releases++;
        held = '0;
    end

    always @(posedge rd) begin : access
        logic [3:0] word;
        int unsigned epoch;
        word = memory[a];
        epoch = releases;
        #(access_ns);
        if (epoch == releases && rst_n === 1'b1) held = word;
    end

endmodule
