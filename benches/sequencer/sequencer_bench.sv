`timescale 1ns / 1ps

module sequencer_bench;

    localparam int MAX_LINES = 2048;
    localparam int MAX_PERIODS = 100000;
    localparam int REFRESH_PERIODS = 512;
    // The divider sets refresh_due at the 512th edge after reset release, and two
    // flip-flops bring it into the clock domain, so ready falls for the period that
    // starts two edges later.
    localparam int REFRESH_SYNC_EDGES = 2;
    localparam int TAIL_PERIODS = 3;

    typedef enum int {RECYCLE, FAST, READ, IDLE, UNTIL, RESET} line_kind_t;
    typedef enum int {RESET_STATE, WARM, REFRESH, IDLE_PERIOD, RECYCLE_OP, FAST_OP, READ_OP} activity_t;
    typedef enum int {GAP, SHARE, WRITE, RECYCLING, ACCESS, PRECHARGE} phase_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       req = 1'b0;
    logic       we = 1'b0;
    logic       mode = 1'b0;
    logic [5:0] addr = 6'd0;
    logic [3:0] din = 4'd0;
    wire  [3:0] dout;
    wire        ready;

    eupcram_model dut (
        .clk(clk), .rst_n(rst_n), .req(req), .we(we), .mode(mode), .addr(addr), .din(din),
        .dout(dout), .ready(ready)
    );

    // case file
    string      case_file;
    int         line_count = 0;
    line_kind_t kinds[MAX_LINES];
    int         first_values[MAX_LINES];
    int         second_values[MAX_LINES];
    bit         strays[MAX_LINES];
    int         cut_halves[MAX_LINES];
    int         cut_periods[MAX_LINES];
    int         source_lines[MAX_LINES];

    int         failures = 0;
    int         samples = 0;

    // character codes, because Icarus compares a byte with an escaped literal wrongly
    localparam byte TAB = 8'd9;
    localparam byte NEWLINE = 8'd10;
    localparam byte RETURN = 8'd13;
    localparam byte SPACE = 8'd32;
    localparam byte HASH = 8'd35;

    function automatic bit is_space(input byte character);
        is_space = character == SPACE || character == TAB || character == NEWLINE || character == RETURN;
    endfunction

    // a decimal or 0x hexadecimal count, or -1
    function automatic int parse_number(string text);
        int start;
        int base;
        int digit;
        int value;
        byte character;
        value = 0;
        base = 10;
        start = 0;
        if (text.len() > 2 && text.substr(0, 1) == "0x") begin
            base = 16;
            start = 2;
        end
        if (text.len() <= start || text.len() > start + 6) return -1;
        for (int index = start; index < text.len(); index++) begin
            character = text[index];
            if (character >= "0" && character <= "9") digit = character - "0";
            else if (base == 16 && character >= "a" && character <= "f") digit = character - "a" + 10;
            else return -1;
            value = value * base + digit;
        end
        return value;
    endfunction

    task automatic case_error(int number, string text, string why);
        while (text.len() > 0 && is_space(text[text.len() - 1])) text = text.substr(0, text.len() - 2);
        $display("case error: %s line %0d: %s (%s)", case_file, number, why, text);
        $fatal(1, "garbled case file");
    endtask

    int word_starts[8];
    int word_ends[8];
    int word_count;

    function automatic string word(string text, int index);
        if (index >= word_count) return "";
        return text.substr(word_starts[index], word_ends[index]);
    endfunction

    // the count in a word, or -1 when the word is missing or not a count
    function automatic int number_in(string text, int index);
        if (index >= word_count) return -1;
        return parse_number(word(text, index));
    endfunction

    task automatic split_words(string text);
        int  index;
        byte character;
        word_count = 0;
        index = 0;
        while (index < text.len()) begin
            character = text[index];
            if (character == HASH) break;
            if (is_space(character)) begin
                index++;
                continue;
            end
            if (word_count == 8) begin
                word_count = 9;
                return;
            end
            word_starts[word_count] = index;
            while (index < text.len() && !is_space(text[index]) && text[index] != HASH) index++;
            word_ends[word_count] = index - 1;
            word_count++;
        end
    endtask

    task automatic read_cases();
        int    handle;
        int    number;
        int    index;
        int    option;
        int    span;
        string text;
        string name;

        if (!$value$plusargs("cases=%s", case_file)) $fatal(1, "no +cases=FILE given");
        handle = $fopen(case_file, "r");
        if (handle == 0) $fatal(1, "cannot open case file %s", case_file);
        number = 0;
        while ($fgets(text, handle) > 0) begin
            number++;
            split_words(text);
            if (word_count == 0) continue;
            if (word_count > 8) case_error(number, text, "too many words");
            if (line_count == MAX_LINES) case_error(number, text, "too many lines");

            index = line_count;
            source_lines[index] = number;
            strays[index] = 1'b0;
            cut_halves[index] = -1;
            cut_periods[index] = 0;
            first_values[index] = number_in(text, 1);
            second_values[index] = 0;
            name = word(text, 0);
            if (name == "recycle" || name == "fast") begin
                kinds[index] = name == "recycle" ? RECYCLE : FAST;
                second_values[index] = number_in(text, 2);
                if (first_values[index] < 0 || first_values[index] > 63 || second_values[index] < 0 ||
                        second_values[index] > 15)
                    case_error(number, text, "address 0 to 63 and data 0 to 15 expected");
                option = 3;
            end else if (name == "read") begin
                kinds[index] = READ;
                if (first_values[index] < 0 || first_values[index] > 63)
                    case_error(number, text, "address 0 to 63 expected");
                option = 2;
            end else if (name == "idle" || name == "until") begin
                kinds[index] = name == "idle" ? IDLE : UNTIL;
                if (word_count != 2 || first_values[index] < 1 || first_values[index] > MAX_PERIODS)
                    case_error(number, text, "one count of periods or edges expected");
                option = 2;
            end else if (name == "reset") begin
                kinds[index] = RESET;
                second_values[index] = word_count == 3 ? number_in(text, 2) : 0;
                if (word_count > 3 || first_values[index] < 1 || first_values[index] > 64 ||
                        second_values[index] < 0 || second_values[index] > 15)
                    case_error(number, text, "reset periods and a half period 0 to 15 expected");
                option = word_count;
            end else begin
                case_error(number, text, "unknown operation");
            end

            // options of an operation
            span = kinds[index] == RECYCLE ? 4 : 2;
            while (option < word_count) begin
                name = word(text, option);
                if (name == "stray") begin
                    strays[index] = 1'b1;
                    option++;
                end else if (name == "cut") begin
                    cut_halves[index] = number_in(text, option + 1);
                    if (cut_halves[index] < 0 || cut_halves[index] >= 2 * span)
                        case_error(number, text, "cut needs a half period of the operation");
                    cut_periods[index] = 1;
                    option += 2;
                    if (number_in(text, option) >= 0) begin
                        cut_periods[index] = number_in(text, option);
                        if (cut_periods[index] < 1 || cut_periods[index] > 64)
                            case_error(number, text, "cut periods 1 to 64 expected");
                        option++;
                    end
                end else begin
                    case_error(number, text, "unknown option");
                end
            end
            line_count++;
        end
        $fclose(handle);
        if (line_count == 0) $fatal(1, "case file %s holds no operation", case_file);
        $display("loaded %0d lines from %s", line_count, case_file);
    endtask

    // reference state
    activity_t  activity = RESET_STATE;
    int         activity_period = 0;
    int         activity_line = -1;
    int         edges = 0;
    bit         due = 1'b0;
    bit         releasing = 1'b0;
    int         reset_periods = 0;
    int         reset_held = 0;
    logic [5:0] latched_address = 6'd0;
    logic [3:0] latched_data = 4'd0;
    bit         request_held = 1'b0;
    logic [3:0] memory[64];
    bit         known[64];
    logic [3:0] previous_word = 4'd0;
    bit         previous_known = 1'b0;
    logic [3:0] read_value = 4'd0;
    bit         read_settling = 1'b0;
    real        period_start = 0.0;
    int         periods = 0;

    // driver state
    int         next_line = 0;
    bit         presenting = 1'b0;
    int         presented_line = -1;
    int         waiting_periods = 0;
    bit         waiting_for_end = 1'b0;
    int         waiting_edge = 0;
    real        reset_fall = -1.0;
    int         reset_fall_periods = 0;
    logic [15:0] pattern = 16'hace1;

    function automatic int activity_length(activity_t kind);
        case (kind)
            RECYCLE_OP, WARM: return 4;
            REFRESH: return 5;
            FAST_OP, READ_OP: return 2;
            default: return 1;
        endcase
    endfunction

    function automatic string activity_name(activity_t kind);
        case (kind)
            RESET_STATE: return "reset";
            WARM: return "warm-up";
            REFRESH: return "refresh";
            IDLE_PERIOD: return "idle";
            RECYCLE_OP: return "recycling write";
            FAST_OP: return "fast write";
            default: return "read";
        endcase
    endfunction

    function automatic phase_t phase_of(activity_t kind, int period, int half);
        int slot;
        slot = 2 * period + half;
        case (kind)
            RECYCLE_OP: begin
                case (slot)
                    1: return SHARE;
                    3: return WRITE;
                    5: return RECYCLING;
                    7: return PRECHARGE;
                    default: return GAP;
                endcase
            end
            FAST_OP: return slot == 1 ? WRITE : slot == 3 ? PRECHARGE : GAP;
            READ_OP: return slot == 0 ? ACCESS : slot == 1 ? GAP : PRECHARGE;
            WARM: return slot == 1 || slot == 5 ? SHARE : half == 0 ? GAP : PRECHARGE;
            REFRESH: return period == 0 ? PRECHARGE : phase_of(WARM, period - 1, half);
            default: return PRECHARGE;
        endcase
    endfunction

    // Only the last period of an activity accepts a request, and the latches are
    // open in its low half. They are also open between the two warm-up shares.
    function automatic bit accepting_period();
        return activity != RESET_STATE && activity_period == activity_length(activity) - 1;
    endfunction

    function automatic bit latches_open();
        return accepting_period() || (activity == WARM && activity_period == 1) ||
            (activity == REFRESH && activity_period == 2);
    endfunction

    function automatic int write_half(line_kind_t kind);
        return kind == RECYCLE ? 3 : kind == FAST ? 1 : -1;
    endfunction

    function automatic string where_now();
        string half;
        string line;
        half = "low";
        if ($realtime - period_start < 2.5) half = "high";
        line = "";
        if (activity_line >= 0) line = $sformatf(", case line %0d", source_lines[activity_line]);
        return $sformatf("%s period %0d, %s half%s", activity_name(activity), activity_period + 1, half, line);
    endfunction

    task automatic check_bit(string name, logic actual, logic wanted);
        if (actual !== wanted) begin
            failures++;
            $display("mismatch at %0.2f ns: %s is %b, expected %b (%s)", $realtime, name, actual, wanted, where_now());
        end
    endtask

    task automatic check_vector(string name, logic [5:0] actual, logic [5:0] wanted, int width);
        if (actual !== wanted) begin
            failures++;
            if (width == 4)
                $display("mismatch at %0.2f ns: %s is %b, expected %b (%s)", $realtime, name, actual[3:0], wanted[3:0],
                    where_now());
            else
                $display("mismatch at %0.2f ns: %s is %b, expected %b (%s)", $realtime, name, actual, wanted, where_now());
        end
    endtask

    task automatic sample(int half);
        phase_t phase;
        bit     gap_like;
        bit     ready_wanted;
        samples++;
        phase = activity == RESET_STATE ? PRECHARGE : phase_of(activity, activity_period, half);
        gap_like = phase != PRECHARGE;
        check_bit("pre_n", dut.sequencer.pre_n, gap_like);
        check_bit("col_en", dut.sequencer.col_en, gap_like);
        check_bit("wl_en", dut.sequencer.wl_en, phase == WRITE || phase == ACCESS);
        check_bit("wen", dut.sequencer.wen, phase == WRITE);
        check_bit("share", dut.sequencer.share, phase == SHARE);
        check_bit("recycle", dut.sequencer.recycle, phase == RECYCLING);
        check_bit("rd", dut.sequencer.rd, phase == ACCESS);
        check_bit("clear", dut.sequencer.clear, activity == RESET_STATE || (activity == REFRESH && activity_period == 0));
        ready_wanted = accepting_period() && !due;
        check_bit("sequencer ready", dut.sequencer.ready, ready_wanted);
        check_bit("ready", ready, ready_wanted);

        // The address and data latches are also open in the high half of such a
        // period while the request latch holds 0.
        if (latches_open() && (half == 1 || !request_held)) begin
            latched_address = addr;
            latched_data = din;
        end
        if (half == 1 && latches_open()) request_held = req;
        check_vector("a", dut.sequencer.a, latched_address, 6);
        check_vector("d", {2'b00, dut.sequencer.d}, {2'b00, latched_data}, 4);
        if (!read_settling) check_vector("dout", {2'b00, dout}, {2'b00, read_value}, 4);
    endtask

    // operation start
    task automatic capture(int index);
        activity_line = index;
        activity_period = 0;
        case (kinds[index])
            RECYCLE: activity = RECYCLE_OP;
            FAST: activity = FAST_OP;
            default: activity = READ_OP;
        endcase
        if (kinds[index] == READ) begin
            if (!known[first_values[index]])
                case_error(source_lines[index], "read", "the word read has no known content");
            read_value = memory[first_values[index]];
            read_settling = 1'b1;
        end else begin
            previous_word = memory[first_values[index]];
            previous_known = known[first_values[index]];
            memory[first_values[index]] = second_values[index];
            known[first_values[index]] = 1'b1;
        end
        if (cut_halves[index] >= 0) begin
            reset_fall = $realtime + 2.5 * cut_halves[index] + 0.4;
            reset_fall_periods = cut_periods[index];
        end
    endtask

    // A write cut by reset before its write half leaves the word as it was, one cut
    // after it leaves the new word, and one cut inside it leaves the word unknown.
    task automatic assert_reset();
        int half;
        int index;
        rst_n = 1'b0;
        index = activity_line;
        half = 2 * activity_period + ($realtime - period_start < 2.5 ? 0 : 1);
        if (index >= 0 && (activity == RECYCLE_OP || activity == FAST_OP)) begin
            if (half < write_half(kinds[index])) begin
                memory[first_values[index]] = previous_word;
                known[first_values[index]] = previous_known;
            end else if (half == write_half(kinds[index])) begin
                known[first_values[index]] = 1'b0;
            end
        end
        activity = RESET_STATE;
        activity_period = 0;
        activity_line = -1;
        presenting = 1'b0;
        due = 1'b0;
        reset_held = 0;
        reset_periods = reset_fall_periods;
        reset_fall = -1.0;
        latched_address = 6'd0;
        latched_data = 4'd0;
        request_held = 1'b0;
        read_value = 4'd0;
        read_settling = 1'b0;
    endtask

    task automatic on_edge();
        period_start = $realtime;
        periods++;
        if (periods > MAX_PERIODS) $fatal(1, "period limit of %0d reached at case line %0d", MAX_PERIODS,
            next_line < line_count ? source_lines[next_line] : 0);
        read_settling = 1'b0;

        if (activity == RESET_STATE) begin
            if (!rst_n) begin
                reset_held++;
                releasing = reset_held == reset_periods;
                return;
            end
            activity = WARM;
            activity_period = 0;
            edges = 1;
            return;
        end

        edges++;
        if (activity_period < activity_length(activity) - 1) begin
            activity_period++;
        end else begin
            activity_line = -1;
            activity_period = 0;
            if (due) begin
                activity = REFRESH;
                due = 1'b0;
            end else if (presenting) begin
                presenting = 1'b0;
                capture(presented_line);
            end else begin
                activity = IDLE_PERIOD;
            end
        end
        if (edges > REFRESH_SYNC_EDGES && edges % REFRESH_PERIODS == REFRESH_SYNC_EDGES) due = 1'b1;
    endtask

    task automatic drive_idle();
        pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        req = 1'b0;
        we = pattern[0];
        mode = pattern[1];
        addr = pattern[7:2];
        din = pattern[11:8];
    endtask

    task automatic present(int index);
        req = 1'b1;
        we = kinds[index] != READ;
        mode = kinds[index] == READ ? pattern[4] : kinds[index] == RECYCLE;
        addr = first_values[index];
        din = kinds[index] == READ ? pattern[3:0] : second_values[index];
    endtask

    // request driver
    // A request is held until an edge with ready high captures it. A stray request
    // has we, addr and din inverted and is withdrawn in the last period of its operation.
    task automatic drive();
        int index;
        if (activity == RESET_STATE || reset_fall >= 0.0) begin
            drive_idle();
            return;
        end
        if (presenting) begin
            present(presented_line);
            return;
        end
        if (activity_line >= 0 && strays[activity_line] && !accepting_period()) begin
            index = activity_line;
            req = 1'b1;
            we = kinds[index] == READ;
            mode = kinds[index] != RECYCLE;
            addr = ~first_values[index];
            din = ~second_values[index];
            return;
        end
        if (waiting_for_end) begin
            if (!accepting_period()) begin
                drive_idle();
                return;
            end
            waiting_for_end = 1'b0;
        end
        if (waiting_periods > 0) begin
            waiting_periods--;
            drive_idle();
            return;
        end
        if (waiting_edge > 0) begin
            if (edges < waiting_edge - 1) begin
                drive_idle();
                return;
            end
            waiting_edge = 0;
        end

        if (next_line < line_count) begin
            index = next_line;
            next_line++;
            case (kinds[index])
                IDLE: begin
                    waiting_for_end = !accepting_period();
                    waiting_periods = first_values[index];
                    drive();
                    return;
                end
                UNTIL: begin
                    if (edges > first_values[index] - 1)
                        case_error(source_lines[index], "until", $sformatf("edge %0d is past", edges + 1));
                    waiting_edge = first_values[index];
                    drive();
                    return;
                end
                RESET: begin
                    // taken up once the operation before it has ended, so that a read is checked first
                    if (activity_line >= 0) begin
                        next_line = index;
                        drive_idle();
                        return;
                    end
                    reset_fall = period_start + 2.5 * second_values[index] + 0.4;
                    reset_fall_periods = first_values[index];
                    drive_idle();
                    return;
                end
                default: begin
                    presenting = 1'b1;
                    presented_line = index;
                    present(index);
                end
            endcase
            return;
        end
        drive_idle();
    endtask

    function automatic bit finished();
        return next_line == line_count && !presenting && reset_fall < 0.0 && activity != RESET_STATE &&
            waiting_periods == 0 && waiting_edge == 0 && !waiting_for_end && accepting_period();
    endfunction

    // One half period. The inputs change 0.2 ns after the rising edge, a reset falls
    // 0.4 ns into a half and rises 1.25 ns into a low half, and the outputs are
    // sampled twice late in the half, after the cells' unit delays.
    task automatic run_half(int half);
        if (half == 0) begin
            #0.2;
            drive();
            #0.2;
        end else begin
            #0.4;
        end
        if (reset_fall >= 0.0 && reset_fall < $realtime + 0.01) assert_reset();
        if (half == 1 && releasing) begin
            #0.85;
            rst_n = 1'b1;
            releasing = 1'b0;
            #0.45;
        end else begin
            #1.3;
        end
        sample(half);
        #0.7;
        sample(half);
        #0.1;
    endtask

    int tail = 0;

    initial begin
        for (int word = 0; word < 64; word++) begin
            memory[word] = 4'd0;
            known[word] = 1'b0;
        end
        read_cases();

        // power-up reset of two periods, from an unknown rst_n so that it has a falling edge
        drive_idle();
        #0.5;
        reset_fall_periods = 2;
        assert_reset();
        #4.5;

        while (tail < TAIL_PERIODS) begin
            clk = 1'b1;
            on_edge();
            run_half(0);
            clk = 1'b0;
            run_half(1);
            if (finished()) tail++;
            else tail = 0;
        end
        $display("completed %0d of %0d lines over %0d periods and %0d samples", next_line, line_count, periods, samples);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
