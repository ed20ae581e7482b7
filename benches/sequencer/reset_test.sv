`timescale 1ns / 1ps

module reset_test;

    localparam int RESET_PERIODS = 4;
    localparam int IDLE_PERIODS = 530;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       req;
    logic       we;
    logic       mode;
    logic [5:0] addr;
    logic [3:0] din;
    wire  [3:0] dout;
    wire        ready;

    eupcram_model dut (
        .clk(clk), .rst_n(rst_n), .req(req), .we(we), .mode(mode), .addr(addr), .din(din),
        .dout(dout), .ready(ready)
    );

    int unknowns = 0;
    int samples = 0;
    bit done = 1'b0;

    task automatic check(string name, logic [5:0] value, int width);
        for (int bit_index = 0; bit_index < width; bit_index++) begin
            if ($isunknown(value[bit_index])) begin
                unknowns++;
                $display("unknown at %0.2f ns: %s[%0d] is %b", $realtime, name, bit_index, value[bit_index]);
            end
        end
    endtask

    task automatic sample();
        samples++;
        check("pre_n", dut.sequencer.pre_n, 1);
        check("col_en", dut.sequencer.col_en, 1);
        check("wl_en", dut.sequencer.wl_en, 1);
        check("wen", dut.sequencer.wen, 1);
        check("share", dut.sequencer.share, 1);
        check("recycle", dut.sequencer.recycle, 1);
        check("clear", dut.sequencer.clear, 1);
        check("rd", dut.sequencer.rd, 1);
        check("sequencer ready", dut.sequencer.ready, 1);
        check("a", dut.sequencer.a, 6);
        check("d", dut.sequencer.d, 4);
        check("ready", ready, 1);
        check("dout", dout, 4);
    endtask

    always #2.5 clk = !clk;

    // samples 1.7 ns and 2.4 ns into every half period from the first on
    initial begin
        while (!done) begin
            #1.7;
            sample();
            #0.7;
            sample();
            #0.1;
        end
    end

    // Every register starts unknown. rst_n falls from unknown at 0.5 ns, so that the
    // asynchronous resets see an edge, and the request inputs other than req stay
    // unknown for the whole reset.
    initial begin
        req = 1'b0;
        we = 1'bx;
        mode = 1'bx;
        addr = 6'bx;
        din = 4'bx;
        #0.5;
        rst_n = 1'b0;
        repeat (RESET_PERIODS) @(posedge clk);
        #3.75;
        rst_n = 1'b1;
        @(posedge clk);
        #0.2;
        we = 1'b0;
        mode = 1'b0;
        addr = 6'd0;
        din = 4'd0;
        repeat (IDLE_PERIODS) @(posedge clk);
        done = 1'b1;
        #5.0;
        $display("checked %0d samples over %0d periods", samples, RESET_PERIODS + IDLE_PERIODS + 1);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
