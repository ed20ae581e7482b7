module model_reads;

    timeunit 1ns;
    timeprecision 1ps;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       req = 1'b0;
    logic       we = 1'b0;
    logic       mode = 1'b0;
    logic [5:0] addr = '0;
    logic [3:0] din = '0;
    logic [3:0] dout;
    logic       ready;
    int         errors = 0;
    int         reads = 0;

    eupcram_model #(.access_ns(2.95)) macro (.*);

    always #2.5 clk = !clk;

    task automatic request(input logic write, input logic recycling, input logic [5:0] address, input logic [3:0] data);
        @(posedge clk);
        while (ready !== 1'b1) @(posedge clk);
        #0.5;
        req = 1'b1;
        we = write;
        mode = recycling;
        addr = address;
        din = data;
        @(posedge clk);
        #0.5;
        req = 1'b0;
    endtask

    // dout holds the last word until the access delay, then takes the new one before the next edge
    logic [3:0] last = 4'h0;

    task automatic check(input logic [5:0] address, input logic [3:0] expected);
        request(1'b0, 1'b0, address, 4'h0);
        #1.5;
        if (dout !== last) errors++;
        #2.9;
        reads++;
        if (dout !== expected) begin
            errors++;
            $display("read of %0d gave %h, expected %h", address, dout, expected);
        end
        last = expected;
    endtask

    initial begin
        #12;
        if (dout !== 4'h0) errors++;
        rst_n = 1'b1;
        request(1'b1, 1'b0, 6'd0, 4'h5);
        request(1'b1, 1'b1, 6'd63, 4'hA);
        request(1'b1, 1'b1, 6'd21, 4'h3);
        request(1'b1, 1'b0, 6'd42, 4'hC);
        check(6'd0, 4'h5);
        check(6'd63, 4'hA);
        check(6'd21, 4'h3);
        check(6'd42, 4'hC);
        $display("reads=%0d errors=%0d writes=%0d", reads, errors, macro.writes);
        $finish;
    end

endmodule
