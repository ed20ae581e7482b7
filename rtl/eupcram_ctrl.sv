module eupcram_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       req,
    input  logic       we,
    input  logic       mode,
    input  logic [5:0] addr,
    input  logic [3:0] din,
    output logic       ready,
    output logic [5:0] a,
    output logic [3:0] d,
    output logic       pre_n,
    output logic       col_en,
    output logic       wl_en,
    output logic       wen,
    output logic       share,
    output logic       recycle,
    output logic       clear,
    output logic       rd
);

    logic       clearing;
    logic       warm_pending;
    logic       busy;
    logic [1:0] step;
    logic       idle;
    logic       inputs_closed;
    logic       request;
    logic       writing;
    logic       recycling;
    logic [5:0] address;
    logic [3:0] data;

    // clock buffer
    // The access gate and the latch gate take the pin itself, so that the word line
    // starts early and the input latches open early enough for the access gate's
    // enable. The other sinks share one small kept buffer, which is the whole tree.
    logic clock;

    (* keep *) sky130_fd_sc_hd__clkbuf_2 clock_driver (.A(clk), .X(clock));

    // input latches
    assign idle = !busy && !clearing;

    // The gate drives the request, write and mode latch enables from the clock
    // pin, so it is a kept or2_4, whose two-high stack opens the latches soon after
    // the falling edge. The latches' hold against the inputs is set by this path.
    logic busy_or_clearing;

    assign busy_or_clearing = busy || clearing;

    (* keep *) sky130_fd_sc_hd__or2_4 latch_gate (
        .A(clk), .B(busy_or_clearing), .X(inputs_closed)
    );

    // The address and data latches stay open through an idle period and close
    // only at an edge that finds the request latch set, so an idle period leaves
    // their ten enables still. The clock passes an and2 and an or2 rather than one
    // a21o, so that the timing of both enables is checked as a clock gate's. An
    // or2_2 is enough, because a and d are used only behind the clock gates.
    logic capture_clock;
    logic word_inputs_closed;

    (* keep *) sky130_fd_sc_hd__and2_1 capture_gate (
        .A(clk), .B(request), .X(capture_clock)
    );
    (* keep *) sky130_fd_sc_hd__or2_2 word_latch_gate (
        .A(capture_clock), .B(busy_or_clearing), .X(word_inputs_closed)
    );

    // Reset clears the latches too, so a and d are never unknown after reset.
    (* keep *) sky130_fd_sc_hd__dlrtn_1 request_latch (
        .D(req), .GATE_N(inputs_closed), .RESET_B(rst_n), .Q(request)
    );
    (* keep *) sky130_fd_sc_hd__dlrtn_1 write_latch (
        .D(we), .GATE_N(inputs_closed), .RESET_B(rst_n), .Q(writing)
    );
    (* keep *) sky130_fd_sc_hd__dlrtn_1 mode_latch (
        .D(mode), .GATE_N(inputs_closed), .RESET_B(rst_n), .Q(recycling)
    );

    for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : address_latches
        (* keep *) sky130_fd_sc_hd__dlrtn_1 latch (
            .D(addr[bit_index]), .GATE_N(word_inputs_closed), .RESET_B(rst_n), .Q(address[bit_index])
        );
    end

    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : data_latches
        (* keep *) sky130_fd_sc_hd__dlrtn_1 latch (
            .D(din[bit_index]), .GATE_N(word_inputs_closed), .RESET_B(rst_n), .Q(data[bit_index])
        );
    end

    // pump refresh
    // Leakage drains the pump during a long idle (about 40 % of its charge in 200 us
    // at ff, 1.98 V, 125 C), so once in 512 clock periods (2.6 us at 200 MHz) the
    // sequencer clears it and shares it twice more with a precharged column, as
    // after reset. The divider ripples, so only its first stage runs at the clock rate. Its
    // last stage falls once in 512 periods and sets refresh_due, which two flip-flops
    // bring into the clock domain. From then on ready is low, so a request waits, and
    // the next idle period starts the refresh. Its clearing period resets refresh_due.
    logic [8:0] divider;
    logic       refresh_due;
    logic       due_reset_n;
    logic [1:0] refresh_sync;
    logic       refresh;
    logic       accepting;

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) divider[0] <= 1'b0;
        else divider[0] <= !divider[0];
    end

    for (genvar stage = 1; stage < 9; stage++) begin : divider_stages
        always_ff @(negedge divider[stage - 1] or negedge rst_n) begin
            if (!rst_n) divider[stage] <= 1'b0;
            else divider[stage] <= !divider[stage];
        end
    end

    assign due_reset_n = rst_n && !clearing;

    always_ff @(negedge divider[8] or negedge due_reset_n) begin
        if (!due_reset_n) refresh_due <= 1'b0;
        else refresh_due <= 1'b1;
    end

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) refresh_sync <= 2'b00;
        else refresh_sync <= {refresh_sync[0], refresh_due};
    end

    // The warm-up shares twice, with an idle period between the two, so ready
    // stays low until the second share is done.
    logic rewarm;

    assign refresh = idle && refresh_sync[1] && !warm_pending;
    assign rewarm = idle && warm_pending;
    assign accepting = idle && !refresh_sync[1] && !warm_pending;

    // period decode
    logic start;
    logic first;
    logic second;
    logic third;
    logic warm;
    logic fast_first;
    logic slow_first;

    assign start = accepting && request;
    assign first = busy && step == 2'b00;
    assign second = busy && step == 2'b01;
    assign third = busy && step == 2'b10;
    assign warm = busy && step == 2'b11;
    assign fast_first = first && writing && !recycling;
    assign slow_first = first && writing && recycling;

    // Idle and the last period of every operation share one state, because both
    // precharge in the low half and accept the next request. step counts the first
    // three periods of a recycling write (00, 01, 10) and marks a warm-up share with
    // 11. clearing is set by reset and by a refresh, and either leads into two
    // warm-up shares.
    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            clearing <= 1'b1;
            warm_pending <= 1'b0;
            busy <= 1'b0;
            step <= 2'b00;
        end else begin
            clearing <= refresh;
            warm_pending <= clearing || (warm_pending && !rewarm);
            busy <= clearing || rewarm || start || slow_first || second;
            step <= {clearing || rewarm || second, clearing || rewarm || slow_first};
        end
    end

    // The hold pulse opens the columns in the first high half of every operation
    // too, so precharge ends at E0 as fast as the read word line rises instead of
    // a flop delay later.
    logic clk_n;
    logic hold_enable;
    logic access_enable;
    logic hold_pulse;
    logic access_pulse;

    assign hold_enable = start || warm || fast_first || third;
    assign access_enable = start && !writing;

    (* keep *) sky130_fd_sc_hd__dlclkp_1 hold_gate (
        .CLK(clock), .GATE(hold_enable), .GCLK(hold_pulse)
    );
    (* keep *) sky130_fd_sc_hd__dlclkp_2 access_gate (
        .CLK(clk), .GATE(access_enable), .GCLK(access_pulse)
    );

    // clock-low pulses
    logic share_enable;
    logic write_enable;
    logic share_pulse;
    logic write_pulse;
    logic recycle_pulse;

    assign share_enable = warm || slow_first;
    assign write_enable = fast_first || second;

    (* keep *) sky130_fd_sc_hd__clkinv_2 clock_inverter (.A(clock), .Y(clk_n));
    (* keep *) sky130_fd_sc_hd__dlclkp_1 share_gate (
        .CLK(clk_n), .GATE(share_enable), .GCLK(share_pulse)
    );
    (* keep *) sky130_fd_sc_hd__dlclkp_1 write_gate (
        .CLK(clk_n), .GATE(write_enable), .GCLK(write_pulse)
    );
    (* keep *) sky130_fd_sc_hd__dlclkp_1 recycle_gate (
        .CLK(clk_n), .GATE(third), .GCLK(recycle_pulse)
    );

    // Reset gating behind the clock gates turns a running pulse off at once. The
    // hold pulse rises before busy falls at the last edge, so the column gate
    // keeps the columns open into the gap half without a glitch.
    logic column_open;
    logic word_line;
    logic write_drive;
    logic share_drive;
    logic recycle_drive;
    logic read_drive;

    (* keep *) sky130_fd_sc_hd__o21a_2 column_gate (
        .A1(busy), .A2(hold_pulse), .B1(rst_n), .X(column_open)
    );
    (* keep *) sky130_fd_sc_hd__o21a_2 word_line_gate (
        .A1(access_pulse), .A2(write_pulse), .B1(rst_n), .X(word_line)
    );
    (* keep *) sky130_fd_sc_hd__and2_1 write_reset_gate (
        .A(write_pulse), .B(rst_n), .X(write_drive)
    );
    (* keep *) sky130_fd_sc_hd__and2_1 share_reset_gate (
        .A(share_pulse), .B(rst_n), .X(share_drive)
    );
    (* keep *) sky130_fd_sc_hd__and2_1 recycle_reset_gate (
        .A(recycle_pulse), .B(rst_n), .X(recycle_drive)
    );
    (* keep *) sky130_fd_sc_hd__and2_1 read_reset_gate (
        .A(access_pulse), .B(rst_n), .X(read_drive)
    );

    // output drivers
    (* keep *) sky130_fd_sc_hd__buf_8 pre_n_driver (.A(column_open), .X(pre_n));
    (* keep *) sky130_fd_sc_hd__buf_2 col_en_driver (.A(column_open), .X(col_en));
    (* keep *) sky130_fd_sc_hd__buf_4 wl_en_driver (.A(word_line), .X(wl_en));
    (* keep *) sky130_fd_sc_hd__buf_2 wen_driver (.A(write_drive), .X(wen));
    (* keep *) sky130_fd_sc_hd__buf_2 share_driver (.A(share_drive), .X(share));
    (* keep *) sky130_fd_sc_hd__buf_2 recycle_driver (.A(recycle_drive), .X(recycle));
    (* keep *) sky130_fd_sc_hd__buf_2 clear_driver (.A(clearing), .X(clear));
    (* keep *) sky130_fd_sc_hd__buf_2 rd_driver (.A(read_drive), .X(rd));
    (* keep *) sky130_fd_sc_hd__buf_1 ready_driver (.A(accepting), .X(ready));

    for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : address_drivers
        (* keep *) sky130_fd_sc_hd__buf_1 driver (.A(address[bit_index]), .X(a[bit_index]));
    end

    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : data_drivers
        (* keep *) sky130_fd_sc_hd__buf_1 driver (.A(data[bit_index]), .X(d[bit_index]));
    end

endmodule
