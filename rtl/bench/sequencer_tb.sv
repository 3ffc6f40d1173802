// Self-checking testbench of the sequencer around a behavioural ring and divider.

`timescale 1ns / 1ps

module sequencer_tb;

    `include "legality.svh"

    typedef struct packed {
        logic [5:0] code;
        logic [1:0] div;
        logic [2:0] gap;
    } setting_t;

    localparam real SLOW_SCLK = 20.0;
    localparam real FAST_SCLK = 1.0;
    localparam real SLOW_HOST_SCLK = 250.0;
    localparam real RUN_DELAY = 1.3;
    localparam int  RANDOM_WORDS = 300;
    localparam int  RANDOM_SEED = 20261;
    localparam int  SETTLE_EDGES = 400;
    localparam real TIME_LIMIT = 5.0e6;
    // q16 edges from the load edge to the acknowledge of a word with nothing to walk
    localparam int  HANDSHAKE_EDGES = 5;

    logic        rst_n = 1'b1;
    logic        sclk = 1'b0;
    logic        sdi = 1'b0;
    logic        load = 1'b0;
    logic        q16 = 1'b0;
    logic        run = 1'b0;
    logic        en;
    logic [15:1] sel;
    logic [3:1]  trim;
    logic [1:0]  div;
    logic [2:0]  gap;
    logic        busy;
    logic        refused;

    sequencer dut (.*);

    int    failures = 0;
    int    case_failures = 0;
    string case_name = "start";

    function automatic void fail(input string what);
        failures++;
        case_failures++;
        $display("FAIL at %0.3f ns in %s: %s", $realtime, case_name, what);
    endfunction

    function automatic void expect_true(input logic condition, input string what);
        if (condition !== 1'b1)
            fail(what);
    endfunction

    function automatic setting_t setting(input int code, input int divide, input int gap_code);
        setting.code = code[5:0];
        setting.div  = divide[1:0];
        setting.gap  = gap_code[2:0];
    endfunction

    function automatic string show(input setting_t value);
        return $sformatf("code %0d /%0d gap %0d", value.code, 2 << value.div, value.gap);
    endfunction

    function automatic logic legal(input setting_t value);
        return {1'b0, value.code} >= min_code(value.div, value.gap);
    endfunction

    // Codes at the outputs

    function automatic logic thermometer_ok();
        for (int k = 2; k <= 15; k++)
            if (sel[k] && !sel[k - 1])
                return 1'b0;
        for (int k = 2; k <= 3; k++)
            if (trim[k] && !trim[k - 1])
                return 1'b0;
        // Icarus 12 and 13 give $isunknown of a concatenation as 1 even when every bit is known, so the
        // reduction XOR is tested for x instead.
        return (^{sel, trim, div, gap}) !== 1'bx;
    endfunction

    function automatic setting_t outputs();
        int coarse = 0;
        int fine = 0;
        for (int k = 1; k <= 15; k++)
            coarse += sel[k];
        for (int k = 1; k <= 3; k++)
            fine += trim[k];
        return setting(4 * coarse + fine, div, gap);
    endfunction

    // Order of changes, one step per q16 cycle
    function automatic setting_t step(input setting_t now, input setting_t target);
        step = now;
        if (target.gap < now.gap)
            step.gap = target.gap;
        else if (target.code > now.code)
            step.code = now.code + 1;
        else if (target.div > now.div)
            step.div = now.div + 1;
        else if (target.code < now.code)
            step.code = now.code - 1;
        else if (target.div < now.div)
            step.div = now.div - 1;
        else
            step.gap = target.gap;
    endfunction

    function automatic int walk_steps(input setting_t from, input setting_t to);
        walk_steps = 0;
        while (from != to && walk_steps < 100) begin
            from = step(from, to);
            walk_steps++;
        end
    endfunction

    // Ring and divider

    // Ring period in ns, a line through the typical figures of codes 0 and 63.
    function automatic real ring_period(input int code);
        return 0.790 + code * (4.652 - 0.790) / 63.0;
    endfunction

    // The register beside the ring takes the codes at the falling edge of q16, and passes them while stopped.
    int         ring_code = 63;
    logic [1:0] ring_div = 2'b11;

    task automatic take_codes();
        setting_t value = outputs();
        ring_code = value.code;
        ring_div  = value.div;
    endtask

    always @(negedge q16)
        if (run)
            take_codes();

    always @(sel, trim, div, run)
        if (!run)
            take_codes();

    // run rises shortly after en and falls half an output period after en falls
    initial
        forever begin
            wait (en === 1'b1);
            #(RUN_DELAY) run = 1'b1;
            wait (en === 1'b0);
            #(0.5 * (2 << ring_div) * ring_period(ring_code)) run = 1'b0;
        end

    // q16 toggles every eight ring periods while run is high and is held low otherwise
    initial
        forever begin
            q16 = 1'b0;
            wait (run === 1'b1);
            while (run === 1'b1) begin
                for (int period = 0; period < 8 && run === 1'b1; period++)
                    #(ring_period(ring_code));
                if (run === 1'b1)
                    q16 = !q16;
            end
        end

    // Reference of the transfer: the current target, and an accepted word on its way
    setting_t target;
    setting_t coming;
    logic     coming_valid = 1'b0;
    logic     target_known = 1'b0;

    // Monitors

    int  q16_edges = 0;
    int  sclk_edges = 0;
    int  code_change_edge = 0;
    real last_q16_rise = -1.0;
    int  steps = 0;
    int  code_steps = 0;

    always @(posedge sclk)
        sclk_edges++;

    // Every change of the codes comes at a q16 rising edge, or while the ring is stopped and en is low.
    // The checks wait 1 ps for every bit of the change to arrive.
    always @(sel, trim, div, gap) begin
        code_change_edge = sclk_edges;
        if ((run === 1'b1 || en === 1'b1) && $realtime != last_q16_rise)
            fail("codes changed away from a q16 edge");
        #0.001;
        expect_true(thermometer_ok(), $sformatf("codes unknown or not a thermometer: sel %b trim %b div %b gap %b",
                                                sel, trim, div, gap));
    end

    // en rises with the ring stopped, at an sclk edge after the last change of the codes
    always @(posedge en) begin
        expect_true(run === 1'b0, "en rose while run was high");
        expect_true(code_change_edge < sclk_edges, "en rose at the sclk edge that changed the codes");
        if (target_known)
            expect_true(outputs() == target, $sformatf("en rose at %s, expected %s", show(outputs()), show(target)));
    end

    // Legality and order at every q16 edge
    always @(posedge q16) begin
        setting_t previous;
        setting_t current;
        setting_t towards_target;
        setting_t towards_coming;
        int fields;

        q16_edges++;
        last_q16_rise = $realtime;
        previous = outputs();
        #0.001;
        current = outputs();

        expect_true(legal(current), $sformatf("illegal codes at a q16 edge: %s", show(current)));
        fields = (current.code != previous.code) + (current.div != previous.div) + (current.gap != previous.gap);
        expect_true(fields <= 1, $sformatf("%0d fields changed at one q16 edge: %s to %s", fields, show(previous),
                                           show(current)));
        expect_true(current.code + 1 >= previous.code && current.code <= previous.code + 1,
                    $sformatf("ring code moved by more than one: %s to %s", show(previous), show(current)));
        expect_true(current.div + 1 >= previous.div && current.div <= previous.div + 1,
                    $sformatf("divide moved by more than one octave: %s to %s", show(previous), show(current)));
        steps += (current != previous);
        code_steps += (current.code != previous.code);

        if (target_known) begin
            towards_target = step(previous, target);
            towards_coming = step(previous, coming);
            if (current == towards_target) begin
            end else if (coming_valid && current == towards_coming) begin
                target = coming;
                coming_valid = 1'b0;
            end else if (coming_valid) begin
                fail($sformatf("step from %s to %s, expected %s towards %s or %s towards %s", show(previous),
                               show(current), show(towards_target), show(target), show(towards_coming),
                               show(coming)));
            end else begin
                fail($sformatf("step from %s to %s, expected %s towards %s", show(previous), show(current),
                               show(towards_target), show(target)));
            end
        end
    end

    // Host

    real sclk_period = SLOW_SCLK;

    task automatic tick();
        #(sclk_period / 2) sclk = 1'b1;
        #(sclk_period / 2) sclk = 1'b0;
    endtask

    task automatic ticks(input int count);
        for (int i = 0; i < count; i++)
            tick();
    endtask

    function automatic logic [11:0] word(input logic enable, input setting_t value);
        return {enable, value.code, value.div, value.gap};
    endfunction

    int  load_q16_edges = 0;
    real load_time = 0.0;

    // Shift a word in and load it. Returns half a period after the load edge.
    task automatic send(input logic [11:0] bits);
        load = 1'b0;
        for (int i = 11; i >= 0; i--) begin
            sdi = bits[i];
            tick();
        end
        sdi = 1'b0;
        load = 1'b1;
        #(sclk_period / 2) sclk = 1'b1;
        load_q16_edges = q16_edges;
        load_time = $realtime;
        #(sclk_period / 2) sclk = 1'b0;
        load = 1'b0;
    endtask

    // run as the port domain sees it at the next sclk edge: sampled two edges earlier
    logic [1:0] run_history = 2'b00;

    always @(posedge sclk)
        run_history = {run_history[0], run};

    function automatic logic ring_stopped();
        return !en && !run_history[1];
    endfunction

    task automatic wait_busy_low(input int limit, output int edges);
        edges = 0;
        while (busy !== 1'b0 && edges < limit) begin
            tick();
            edges++;
        end
        expect_true(busy === 1'b0, $sformatf("busy still high after %0d sclk edges", limit));
    endtask

    // The codes at the outputs and in the register beside the ring
    task automatic expect_reached(input setting_t value);
        expect_true(outputs() == value, $sformatf("busy low with the codes at %s, expected %s", show(outputs()),
                                                  show(value)));
        expect_true(ring_code == value.code && ring_div == value.div,
                    $sformatf("busy low with code %0d /%0d beside the ring, expected %s", ring_code, 2 << ring_div,
                              show(value)));
    endtask

    // Wait, giving sclk edges, until busy is low, and check that the codes have reached the target by then.
    // After a stop, wait until the ring has stopped and the port has seen it.
    task automatic settle();
        int edges;
        wait_busy_low(SETTLE_EDGES, edges);
        if (coming_valid && en) begin
            target = coming;
            coming_valid = 1'b0;
        end
        if (en === 1'b1) begin
            expect_reached(target);
        end else begin
            edges = 0;
            while (!ring_stopped() && edges < SETTLE_EDGES) begin
                tick();
                edges++;
            end
            expect_true(ring_stopped(), "ring did not stop");
            coming_valid = 1'b0;
        end
    endtask

    task automatic run_q16(input int count);
        int start = q16_edges;
        int edges = 0;
        while (q16_edges - start < count && edges < 100 * count) begin
            tick();
            edges++;
        end
        expect_true(q16_edges - start >= count, $sformatf("q16 gave %0d of %0d edges", q16_edges - start, count));
    endtask

    function automatic void begin_case(input string name);
        case_name = name;
        case_failures = 0;
    endfunction

    function automatic void end_case();
        if (case_failures == 0)
            $display("case %s passed", case_name);
        else
            $display("case %s failed %0d checks", case_name, case_failures);
    endfunction

    // Load a word while stopped and check that it reaches the outputs with no q16 edge
    task automatic direct_write(input logic enable, input setting_t value);
        int edges = q16_edges;
        send(word(enable, value));
        target = value;
        target_known = 1'b1;
        coming_valid = 1'b0;
        expect_true(refused === 1'b0, $sformatf("direct word %s refused", show(value)));
        expect_true(outputs() == value, $sformatf("codes at %s after a direct write, expected %s",
                                                  show(outputs()), show(value)));
        expect_true(en === 1'b0, "en high at the load edge of a direct write");
        expect_true(busy === enable, $sformatf("busy %b after the load edge of a direct write with en %b", busy,
                                               enable));
        tick();
        expect_true(en === enable, $sformatf("en %b one sclk edge after a direct write with en %b", en, enable));
        expect_true(busy === 1'b0, "busy high one sclk edge after a direct write");
        expect_true(q16_edges == edges, "q16 ran before en rose");
    endtask

    // Load a word while running and check that it is taken and reached, one step per q16 cycle
    task automatic transfer(input setting_t value, output int edges_to_idle);
        int start;
        coming = value;
        coming_valid = 1'b1;
        send(word(1'b1, value));
        expect_true(refused === 1'b0, $sformatf("word %s refused", show(value)));
        expect_true(busy === 1'b1, "busy low after a word was taken while running");
        start = sclk_edges;
        wait_busy_low(SETTLE_EDGES, edges_to_idle);
        edges_to_idle = sclk_edges - start;
        settle();
    endtask

    // Load a word that must be refused, and check that nothing moves
    task automatic refuse(input logic enable, input setting_t value);
        setting_t was = outputs();
        logic     en_was = en;
        send(word(enable, value));
        expect_true(refused === 1'b1, $sformatf("word %s with en %b not refused", show(value), enable));
        expect_true(en === en_was, "en moved with a refused word");
        if (en_was)
            run_q16(8);
        else
            ticks(4);
        expect_true(outputs() == was, $sformatf("codes moved to %s after a refused word", show(outputs())));
        expect_true(en === en_was, "en moved after a refused word");
    endtask

    // Cases

    task automatic case_table();
        begin_case("legality_table");
        for (int divide = 0; divide < 4; divide++)
            for (int gap_code = 0; gap_code < 8; gap_code++) begin
                if (gap_code > 0)
                    expect_true(min_code(divide, gap_code) >= min_code(divide, gap_code - 1),
                                $sformatf("/%0d: gap %0d legal below gap %0d", 2 << divide, gap_code, gap_code - 1));
                if (divide > 0)
                    expect_true(min_code(divide, gap_code) <= min_code(divide - 1, gap_code),
                                $sformatf("gap %0d: /%0d needs a slower code than /%0d", gap_code, 2 << divide,
                                          1 << divide));
            end
        expect_true(min_code(2'b10, 3'd7) == 64, "/8 with gap 7 is legal");
        expect_true(min_code(2'b00, 3'd3) > 0, "/2 with gap 3 is legal at code 0");
        expect_true(min_code(2'b11, 3'd7) == 0, "/16 with gap 7 is not legal at code 0");
        end_case();
    endtask

    task automatic case_reset_and_first_word();
        setting_t first = setting(20, 1, 2);
        begin_case("reset_first_word");
        #1 rst_n = 1'b0;
        #50;
        expect_true(en === 1'b0 && busy === 1'b0 && refused === 1'b0, "en, busy or refused set in reset");
        expect_true(outputs() == setting(63, 3, 0), $sformatf("codes at %s in reset, expected code 63 /16 gap 0",
                                                              show(outputs())));
        rst_n = 1'b1;
        ticks(2);
        expect_true(outputs() == setting(63, 3, 0), "codes moved after reset");
        direct_write(1'b1, first);
        expect_true(q16_edges == 0, "q16 ran before the first word was applied");
        run_q16(12);
        expect_true(outputs() == first, $sformatf("codes at %s after start, expected %s", show(outputs()),
                                                  show(first)));
        end_case();
    endtask

    task automatic case_refused_running();
        begin_case("refused_running");
        refuse(1'b1, setting(30, 2, 7));
        refuse(1'b1, setting(0, 0, 3));
        refuse(1'b1, setting(int'(min_code(2'b00, 3'd3)) - 1, 0, 3));
        refuse(1'b1, setting(int'(min_code(2'b00, 3'd5)) - 1, 0, 5));
        refuse(1'b1, setting(63, 0, 6));
        end_case();
    endtask

    // A host whose sclk period is four q16 periods or more, plus one for each step of the walk, sees busy fall at
    // the second sclk edge after the load.
    task automatic case_acknowledged(output int edges_fast_host);
        int edges;
        int start_steps;
        int start_code_steps;
        begin_case("acknowledged");
        start_steps = steps;
        start_code_steps = code_steps;
        transfer(setting(40, 0, 4), edges_fast_host);
        expect_true(code_steps - start_code_steps == 20, $sformatf("%0d ring code steps from 20 to 40",
                                                                   code_steps - start_code_steps));
        expect_true(steps - start_steps == 22, $sformatf("%0d steps from code 20 /4 gap 2 to code 40 /2 gap 4",
                                                         steps - start_steps));
        sclk_period = SLOW_HOST_SCLK;

        // 29 steps, too many for two edges
        transfer(setting(int'(min_code(2'b00, 3'd3)), 0, 3), edges);
        expect_true(edges > 2, $sformatf("busy fell %0d sclk edges after the load, before a walk of 29 steps ended",
                                         edges));

        // nothing to walk, then one step
        transfer(setting(int'(min_code(2'b00, 3'd3)), 0, 3), edges);
        expect_true(edges == 2, $sformatf("busy fell %0d sclk edges after the load with a %0.0f ns sclk", edges,
                                          SLOW_HOST_SCLK));
        transfer(setting(int'(min_code(2'b00, 3'd3)) + 1, 0, 3), edges);
        expect_true(edges == 2, $sformatf("busy fell %0d sclk edges after the load with a %0.0f ns sclk", edges,
                                          SLOW_HOST_SCLK));
        sclk_period = SLOW_SCLK;
        end_case();
    endtask

    task automatic case_order();
        int edges;
        begin_case("order");
        // a shorter gap first, then the period shrinks
        transfer(setting(0, 0, 1), edges);
        // the period grows, then the gap lengthens
        transfer(setting(63, 0, 5), edges);
        // long gap at /16, to /2 and gap 0 and back
        transfer(setting(50, 3, 7), edges);
        transfer(setting(50, 0, 0), edges);
        transfer(setting(50, 3, 7), edges);
        // slow ring and long gap to the top of the range
        transfer(setting(0, 3, 7), edges);
        transfer(setting(int'(min_code(2'b00, 3'd5)), 0, 5), edges);
        transfer(setting(0, 3, 0), edges);
        transfer(setting(20, 1, 4), edges);
        transfer(setting(int'(min_code(2'b01, 3'd4)), 1, 4), edges);
        end_case();
    endtask

    task automatic case_before_acknowledge();
        setting_t first = setting(30, 1, 3);
        setting_t second = setting(10, 2, 0);
        begin_case("word_before_acknowledge");
        sclk_period = FAST_SCLK;
        send(word(1'b1, first));
        expect_true(refused === 1'b0, "first word refused");
        coming = first;
        coming_valid = 1'b1;
        send(word(1'b1, second));
        expect_true(busy === 1'b1, "busy low when the second word was loaded");
        expect_true(refused === 1'b1, "word loaded before the acknowledge was not refused");
        sclk_period = SLOW_SCLK;
        settle();
        expect_true(outputs() == first, $sformatf("codes at %s, expected the first word's %s", show(outputs()),
                                                  show(first)));
        run_q16(10);
        expect_true(outputs() == first, "codes moved after the refused word");
        end_case();
    endtask

    task automatic case_stop_and_restart();
        setting_t now;
        int edges;
        begin_case("stop_restart");
        transfer(setting(63, 3, 0), edges);
        now = outputs();
        sclk_period = FAST_SCLK;
        send(word(1'b0, setting(5, 1, 1)));
        expect_true(en === 1'b0, "en still high after a stop word");
        expect_true(refused === 1'b1, "the codes of a stop word while running were not refused");
        expect_true(busy === 1'b1, "busy low while the ring stops");
        send(word(1'b1, setting(5, 1, 1)));
        expect_true(run === 1'b1, "the ring stopped before the word that should meet it stopping");
        expect_true(refused === 1'b1, "word loaded while the ring was stopping was not refused");
        expect_true(en === 1'b0, "en rose with a word loaded while the ring was stopping");
        sclk_period = SLOW_SCLK;
        settle();
        expect_true(outputs() == now, $sformatf("codes at %s after a stop, expected %s", show(outputs()),
                                                show(now)));
        direct_write(1'b0, setting(44, 2, 6));
        ticks(4);
        expect_true(en === 1'b0 && outputs() == setting(44, 2, 6), "direct word with en low not held");
        refuse(1'b1, setting(44, 2, 7));
        refuse(1'b1, setting(int'(min_code(2'b00, 3'd3)) - 1, 0, 3));
        direct_write(1'b1, setting(int'(min_code(2'b00, 3'd3)), 0, 3));
        run_q16(12);
        expect_true(outputs() == setting(int'(min_code(2'b00, 3'd3)), 0, 3), "codes moved after restart");
        end_case();
    endtask

    task automatic case_cancel();
        setting_t cancelled = setting(0, 0, 0);
        setting_t restart = setting(60, 3, 6);
        int edges;
        begin_case("cancel_on_en_falling");
        transfer(setting(63, 3, 0), edges);
        sclk_period = FAST_SCLK;
        send(word(1'b1, cancelled));
        coming = cancelled;
        coming_valid = 1'b1;
        send(word(1'b0, setting(63, 3, 0)));
        expect_true(en === 1'b0, "en still high after a stop word");
        expect_true(busy === 1'b1, "busy low while the ring stops");
        settle();
        expect_true(busy === 1'b0, "busy high after the ring stopped");
        sclk_period = SLOW_SCLK;
        direct_write(1'b1, restart);
        run_q16(40);
        expect_true(outputs() == restart, $sformatf("codes at %s after restart, expected %s", show(outputs()),
                                                    show(restart)));
        transfer(setting(30, 2, 6), edges);
        end_case();
    endtask

    // Load a word while running, then give sclk edges until busy falls and check that the word has been reached.
    // With a 1 ns sclk busy falls within two sclk edges of the acknowledge, so it stays high for exactly four q16
    // edges plus one for each step. A word given as intruder is loaded after that many q16 edges of the walk,
    // and must be refused without disturbing it.
    task automatic load_when_free(input setting_t value, output int busy_q16_edges, output real busy_ns,
                                  input int intrude_after = 0, input setting_t intruder = '0);
        int needed = walk_steps(outputs(), value) + HANDSHAKE_EDGES;
        int edges = 0;
        int start;
        real started;
        logic intruded = 1'b0;

        coming = value;
        coming_valid = 1'b1;
        send(word(1'b1, value));
        expect_true(refused === 1'b0, $sformatf("word %s refused", show(value)));
        start = load_q16_edges;
        started = load_time;
        busy_q16_edges = q16_edges - start;
        while (busy !== 1'b0 && busy_q16_edges <= needed && edges < 100 * (needed + 1)) begin
            if (intrude_after > 0 && !intruded && busy_q16_edges >= intrude_after) begin
                send(word(1'b1, intruder));
                expect_true(refused === 1'b1, $sformatf("%s loaded during the walk to %s not refused",
                                                        show(intruder), show(value)));
                intruded = 1'b1;
            end else begin
                tick();
                edges++;
            end
            busy_q16_edges = q16_edges - start;
        end
        busy_ns = $realtime - started;
        expect_true(intrude_after == 0 || intruded, "busy fell before the intruding word could be loaded");
        expect_true(busy === 1'b0, $sformatf("busy still high %0d q16 edges after %s was loaded", busy_q16_edges,
                                             show(value)));
        expect_true(busy_q16_edges == needed, $sformatf("busy high for %0d q16 edges on the way to %s, expected %0d",
                                                        busy_q16_edges, show(value), needed));
        target = value;
        coming_valid = 1'b0;
        expect_reached(value);
    endtask

    // Each word is loaded as soon as busy has fallen after the one before
    task automatic case_next_word(output int longest, output real longest_ns, output setting_t longest_from,
                                  output setting_t longest_to);
        setting_t walks[6] = '{setting(6, 1, 4), setting(2, 0, 1), setting(0, 0, 1), setting(63, 3, 0),
                               setting(0, 0, 1), setting(0, 0, 1)};
        setting_t orders[6] = '{setting(40, 0, 4), setting(20, 2, 2), setting(20, 0, 0), setting(20, 2, 5),
                                setting(10, 1, 3), setting(30, 3, 7)};
        setting_t illegal = setting(30, 2, 7);
        setting_t was;
        int edges;
        real busy_ns;

        begin_case("next_word_at_busy_low");
        longest = 0;
        sclk_period = FAST_SCLK;

        // long walks up and down, with a legal word loaded in the middle of the walk up
        foreach (walks[k]) begin
            was = outputs();
            if (walks[k] == setting(63, 3, 0))
                load_when_free(walks[k], edges, busy_ns, 20, setting(10, 1, 0));
            else
                load_when_free(walks[k], edges, busy_ns);
            if (edges > longest) begin
                longest = edges;
                longest_ns = busy_ns;
                longest_from = was;
                longest_to = walks[k];
            end
        end

        // an illegal word at once, then the next word at once
        was = outputs();
        send(word(1'b1, illegal));
        expect_true(refused === 1'b1, $sformatf("word %s not refused", show(illegal)));
        expect_true(busy === 1'b0, "busy rose with a refused word");
        expect_true(outputs() == was, $sformatf("codes moved to %s with a refused word", show(outputs())));

        // divide and gap in both orders against the ring code and each other
        foreach (orders[k])
            load_when_free(orders[k], edges, busy_ns);

        sclk_period = SLOW_SCLK;
        end_case();
    endtask

    task automatic random_setting(inout int seed, output setting_t value);
        value = setting($unsigned($random(seed)) % 64, $unsigned($random(seed)) % 4, $unsigned($random(seed)) % 8);
    endtask

    // Random words, settled after each, with a reference that predicts every refusal and the final codes. A
    // quarter of the words taken while running are followed at once by a second word, which is refused, or by a
    // stop, which cancels the transfer.
    task automatic case_random();
        int seed = RANDOM_SEED;
        int taken = 0;
        int refusals = 0;
        int stops = 0;
        int cancels = 0;
        begin_case("random_words");
        for (int n = 0; n < RANDOM_WORDS; n++) begin
            setting_t value;
            setting_t second;
            int       pick;
            logic     enable;
            logic     running;
            logic     follow;
            logic     expect_refused;

            random_setting(seed, value);
            random_setting(seed, second);
            pick = $unsigned($random(seed)) % 100;
            enable = pick >= 10;
            running = en;
            follow = running && enable && legal(value) && pick >= 75;
            expect_refused = !legal(value) || (running && !enable);

            if (follow)
                sclk_period = FAST_SCLK;
            send(word(enable, value));
            expect_true(refused === expect_refused, $sformatf("word %0d (%s, en %b): refused %b, expected %b", n,
                                                              show(value), enable, refused, expect_refused));
            expect_true(en === (running && enable), $sformatf("word %0d: en %b after the load edge", n, en));
            refusals += expect_refused;
            stops += running && !enable;
            if (!expect_refused) begin
                taken++;
                if (running) begin
                    coming = value;
                    coming_valid = 1'b1;
                end else begin
                    target = value;
                    coming_valid = 1'b0;
                    expect_true(outputs() == value, $sformatf("word %0d: codes at %s after a direct write", n,
                                                              show(outputs())));
                end
            end

            if (follow) begin
                send(word(pick < 90, second));
                expect_true(refused === 1'b1, $sformatf("word %0d: the word after it was not refused", n));
                refusals++;
                if (pick >= 90) begin
                    expect_true(en === 1'b0, $sformatf("word %0d: en high after a stop", n));
                    cancels++;
                end
            end
            sclk_period = SLOW_SCLK;

            settle();
            if (en === 1'b0)
                expect_true(outputs() == target, $sformatf("word %0d: codes at %s while stopped, expected %s", n,
                                                           show(outputs()), show(target)));
        end
        $display("random words: %0d taken, %0d refused, %0d stops, %0d cancelled transfers", taken, refusals, stops,
                 cancels);
        end_case();
    endtask

    initial begin
        int edges_fast_host;
        int longest;
        real longest_ns;
        setting_t longest_from;
        setting_t longest_to;

        case_table();
        case_reset_and_first_word();
        case_refused_running();
        case_acknowledged(edges_fast_host);
        $display("busy fell %0d sclk edges after the load with a %0.0f ns sclk and a 32 ns q16", edges_fast_host,
                 SLOW_SCLK);
        case_order();
        case_before_acknowledge();
        case_stop_and_restart();
        case_cancel();
        case_next_word(longest, longest_ns, longest_from, longest_to);
        $display("busy high for %0d q16 edges (%0.0f ns) from %s to %s with a 1 ns sclk", longest, longest_ns,
                 show(longest_from), show(longest_to));
        case_random();

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $display("time limit reached in case %s", case_name);
        $fatal(1, "the bench did not finish");
    end

endmodule
