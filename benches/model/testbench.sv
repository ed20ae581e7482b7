module testbench;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PERIOD = 5.0;
    localparam real FIRST_EDGE = 5.0;
    localparam real RESET_RELEASE = 8.0;
    localparam real INPUT_DELAY = 1.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       req = 1'b0;
    logic       we = 1'b0;
    logic       mode = 1'b0;
    logic [5:0] addr = '0;
    logic [3:0] din = '0;
    logic [3:0] dout;
    logic       ready;

    eupcram_model #(
        .vdd(`VDD), .pump_ratio(`PUMP_RATIO), .return_gain(`RETURN_GAIN),
        .line_ff(`LINE_FF), .line_slope(`LINE_SLOPE), .flip_droop_fast(`FLIP_DROOP_FAST),
        .flip_droop_recycle(`FLIP_DROOP_RECYCLE), .column_leak_na(`COLUMN_LEAK_NA), .report_writes(1'b1)
    ) macro (.*);

    // 200 MHz clock
    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial begin
        #(RESET_RELEASE);
        rst_n = 1'b1;
    end

    // requests from the traffic file, one line each: capturing edge (ns), we, mode, addr, din
    int traffic;
    int requests = 0;
    int refused = 0;
    real edge_ns;
    int op_we, op_mode, op_addr, op_din;
    real stop_ns;

    initial begin
        traffic = $fopen(`TRAFFIC, "r");
        if (traffic == 0) $fatal(1, "testbench: no traffic file");
        if ($fscanf(traffic, "stop %f\n", stop_ns) != 1) $fatal(1, "testbench: no stop time");
        while ($fscanf(traffic, "%f %d %d %d %d\n", edge_ns, op_we, op_mode, op_addr, op_din) == 5) begin
            #(edge_ns - PERIOD + INPUT_DELAY - $realtime);
            req = 1'b1;
            we = op_we[0];
            mode = op_mode[0];
            addr = op_addr[5:0];
            din = op_din[3:0];
            #(PERIOD - INPUT_DELAY - 0.1);
            requests++;
            if (ready !== 1'b1) refused++;
            #(INPUT_DELAY + 0.1);
            req = 1'b0;
        end
        $fclose(traffic);
        #(stop_ns - $realtime);
        $display("testbench: requests=%0d refused=%0d writes=%0d", requests, refused, macro.writes);
        $finish;
    end

endmodule
