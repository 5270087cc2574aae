// -----------------------------------------------------------------------------
// clock_generator_tb.v    phase order of the clock generator
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module clock_generator_tb;

    localparam integer PERIOD     = 2000;
    localparam integer FRAMES     = 64;
    localparam integer OFFSETS    = 8;
    localparam integer MAX_FAILS  = 20;
    localparam integer MAX_EVENTS = 400;
    localparam integer MAX_NET_EVENTS = 1000;

    localparam integer INT1    = 0;
    localparam integer INT2    = 1;
    localparam integer INTOV   = 2;
    localparam integer SHARE1  = 3;
    localparam integer SHARE2  = 4;
    localparam integer SHARE12 = 5;
    localparam integer RESET1  = 6;
    localparam integer RESET2  = 7;
    localparam integer RESET12 = 8;
    localparam integer STROBE  = 9;
    localparam integer PHASES  = 10;
    localparam integer OUTPUTS = 20;

    reg clk, rst_n;

    wire int1,    int1_b;
    wire int2,    int2_b;
    wire intov,   intov_b;
    wire share1,  share1_b;
    wire share2,  share2_b;
    wire share12, share12_b;
    wire reset1,  reset1_b;
    wire reset2,  reset2_b;
    wire reset12, reset12_b;
    wire strobe,  strobe_b;

    clock_generator dut (
        .clk(clk), .rst_n(rst_n),
        .int1(int1),       .int1_b(int1_b),
        .int2(int2),       .int2_b(int2_b),
        .intov(intov),     .intov_b(intov_b),
        .share1(share1),   .share1_b(share1_b),
        .share2(share2),   .share2_b(share2_b),
        .share12(share12), .share12_b(share12_b),
        .reset1(reset1),   .reset1_b(reset1_b),
        .reset2(reset2),   .reset2_b(reset2_b),
        .reset12(reset12), .reset12_b(reset12_b),
        .strobe(strobe),   .strobe_b(strobe_b)
    );

    // the complement of output i is output i + PHASES
    wire [OUTPUTS-1:0] outputs = {strobe_b, reset12_b, reset2_b, reset1_b, share12_b, share2_b, share1_b,
                                  intov_b, int2_b, int1_b,
                                  strobe, reset12, reset2, reset1, share12, share2, share1,
                                  intov, int2, int1};

    // -------------------------------------------------------------------------
    // Reference model of the schedule
    // -------------------------------------------------------------------------

    integer high;               // high half of clk in ps
    reg     level;              // clk as the model drives it
    reg     rising;             // kind of the latest edge
    time    edge_time;
    reg     running;            // expected run state
    reg     sampled;            // rst_n at the latest falling edge
    reg     stopping;           // an assertion taken, the reset state begins at the next rising edge
    reg     partial;            // first frame after a release
    integer slot;
    time    run_changed_at;

    function [PHASES-1:0] schedule(input run, input integer slot, input high_half, input partial);
        reg [PHASES-1:0] phase;
        begin
            phase = 0;
            if (!run) begin
                phase[INT1]    = 1;
                phase[RESET1]  = 1;
                phase[RESET2]  = 1;
                phase[RESET12] = 1;
            end else begin
                phase[INT1]    = slot == 0 || slot == 1;
                phase[INT2]    = slot == 2 || slot == 3;
                phase[INTOV]   = slot == 0 || slot == 2;
                phase[SHARE1]  = slot == 3 && high_half;
                phase[SHARE2]  = slot == 1 && high_half;
                phase[SHARE12] = phase[SHARE1] || phase[SHARE2];
                phase[RESET1]  = slot == 3 && !high_half;
                phase[RESET2]  = slot == 1 && !high_half;
                phase[RESET12] = phase[RESET1] || phase[RESET2];

                // the first share2 after a release holds a partial window
                phase[STROBE]  = phase[SHARE1] || (phase[SHARE2] && !partial);
            end
            schedule = phase;
        end
    endfunction

    function string name(input integer index);
        case (index % PHASES)
            INT1:    name = "int1";
            INT2:    name = "int2";
            INTOV:   name = "intov";
            SHARE1:  name = "share1";
            SHARE2:  name = "share2";
            SHARE12: name = "share12";
            RESET1:  name = "reset1";
            RESET2:  name = "reset2";
            RESET12: name = "reset12";
            default: name = "strobe";
        endcase
        if (index >= PHASES)
            name = {name, "_b"};
    endfunction

    // -------------------------------------------------------------------------
    // Failures and counts
    // -------------------------------------------------------------------------

    integer fails        = 0;
    integer samples      = 0;
    integer samples_run  = 0;
    integer releases     = 0;
    integer assertions   = 0;
    integer shares       = 0;
    integer marked       = 0;
    integer withheld     = 0;
    integer cut_short    = 0;
    integer pair_checks  = 0;
    integer order_checks = 0;
    reg     armed        = 0;

    task fail(input string check, input string detail);
        begin
            $display("PHASE ORDER FAIL: t=%0d ps, %0s: %0s", $time, check, detail);
            fails = fails + 1;
            if (fails >= MAX_FAILS) begin
                $display("PHASE ORDER FAIL: t=%0d ps, stopped after %0d failures", $time, fails);
                $fatal(1, "phase order");
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Forbidden pairs
    // -------------------------------------------------------------------------

    reg [OUTPUTS-1:0] seen;

    // int1 with reset1 is the reset state; it is allowed while the model is
    // out of run for any part of the current time step
    function bit in_reset_state();
        in_reset_state = !running || run_changed_at == $time;
    endfunction

    task pair(input integer a, input integer b, input string when);
        begin
            pair_checks = pair_checks + 1;
            if (seen[a] === 1'b1 && seen[b] === 1'b1)
                fail({"pair", when}, $sformatf("%0s and %0s high together", name(a), name(b)));
        end
    endtask

    task against_resets(input integer index, input string when);
        begin
            pair(index, RESET1, when);
            pair(index, RESET2, when);
            pair(index, RESET12, when);
        end
    endtask

    task pairs(input string when);
        begin
            pair(INT1, INT2, when);
            pair(INT1, SHARE1, when);
            pair(INT2, SHARE2, when);
            pair(INTOV, SHARE12, when);
            pair(INTOV, SHARE1, when);
            pair(INTOV, SHARE2, when);
            pair(SHARE1, SHARE2, when);
            pair(INTOV, RESET12, when);
            pair(INT2, RESET2, when);
            against_resets(SHARE1, when);
            against_resets(SHARE2, when);
            against_resets(SHARE12, when);
            against_resets(STROBE, when);
            if (!in_reset_state())
                pair(INT1, RESET1, when);
        end
    endtask

    // -------------------------------------------------------------------------
    // Changes, in the order the simulator makes them
    // -------------------------------------------------------------------------

    time    changed_at [0:OUTPUTS-1];
    time    rose_at    [0:OUTPUTS-1];
    integer position   [0:OUTPUTS-1];
    time    step_time  = 0;
    integer step_events = 0;

    initial
        for (int index = 0; index < OUTPUTS; index = index + 1) begin
            changed_at[index] = 0;
            rose_at[index]    = 0;
            position[index]   = 0;
        end

    function changed_now(input integer index);
        changed_now = changed_at[index] == $time;
    endfunction

    function rose_now(input integer index);
        rose_now = changed_at[index] == $time && seen[index] === 1'b1;
    endfunction

    function is_share(input integer index);
        is_share = index == SHARE1 || index == SHARE2 || index == SHARE12;
    endfunction

    function string after(input integer index, input string verb, input integer other);
        after = $sformatf("%0s fell (change %0d of the step) after %0s %0s (change %0d)",
                          name(index), step_events, name(other), verb, position[other]);
    endfunction

    task order(input integer index, input value);
        integer other;
        begin
            order_checks = order_checks + 1;

            // rising edge: every switch phase that ends opens before any that begins closes
            if (rising && index < STROBE && value == 0)
                for (other = 0; other < STROBE; other = other + 1)
                    if (rose_now(other))
                        fail("order at rising edge", after(index, "rose", other));

            // falling edge: strobe first, then the shares, then the resets
            if (!rising && index == STROBE && value == 0)
                for (other = 0; other < STROBE; other = other + 1)
                    if (changed_now(other))
                        fail("order at falling edge", after(index, "changed", other));
            if (!rising && is_share(index) && value == 0) begin
                if (seen[STROBE] === 1'b1)
                    fail("order at falling edge", $sformatf("%0s fell (change %0d of the step) while strobe was high",
                                                            name(index), step_events));
                for (other = RESET1; other <= RESET12; other = other + 1)
                    if (rose_now(other))
                        fail("order at falling edge", after(index, "rose", other));
            end
        end
    endtask

    // a share lasts exactly the high half it began in; strobe marks only such a share
    task lengths(input integer index, input value);
        string check;
        begin
            check = index == STROBE ? "strobe" : "share length";
            if (value == 1 && (is_share(index) || index == STROBE)) begin
                if (!rising)
                    fail(check, $sformatf("%0s rose at a falling edge", name(index)));
                rose_at[index] = $time;
                if (index == SHARE12)
                    shares = shares + 1;
            end
            if (value == 0 && (is_share(index) || index == STROBE)) begin
                if ($time != rose_at[index] + high) begin
                    fail(check, $sformatf("%0s high for %0d ps, not %0d ps", name(index), $time - rose_at[index], high));
                    cut_short = cut_short + 1;
                end
                if (index == STROBE) begin
                    marked = marked + 1;
                    if (seen[SHARE12] !== 1'b1 || rose_at[SHARE12] != rose_at[STROBE])
                        fail("strobe", "strobe fell without a whole share under it");
                end
            end
        end
    endtask

    task change(input integer index, input value);
        begin
            if ($time != step_time) begin
                step_time   = $time;
                step_events = 0;
            end
            step_events = step_events + 1;
            if (step_events == MAX_EVENTS + 1) begin
                fail("oscillation", $sformatf("more than %0d output changes in one time step", MAX_EVENTS));
                freeze_nets;
                $fatal(1, "phase order");
            end

            if (armed) begin
                if ($time != edge_time)
                    fail("change between clk edges", $sformatf("%0s changed %0d ps after the edge",
                                                              name(index), $time - edge_time));
                if (changed_now(index))
                    fail("glitch", $sformatf("%0s changed twice in one time step", name(index)));
                if (index < PHASES)
                    order(index, value);
            end

            seen[index]       = value;
            changed_at[index] = $time;
            position[index]   = step_events;

            if (armed && index < PHASES) begin
                lengths(index, value);
                if (value == 1)
                    pairs("");
            end
        end
    endtask

    // every net of the netlist, so that a loop that never settles in one
    // time step ends the run instead of hanging it
    time    net_step   = 0;
    integer net_events = 0;

    task net_changed;
        begin
            if ($time != net_step) begin
                net_step   = $time;
                net_events = 0;
            end
            net_events = net_events + 1;
            if (net_events == MAX_NET_EVENTS + 1) begin
                $display("PHASE ORDER FAIL: t=%0d ps, no progress: more than %0d net changes in one time step",
                         $time, MAX_NET_EVENTS);
                freeze_nets;
                $fatal(1, "phase order");
            end
        end
    endtask

`include "watch.vh"

    `define WATCH(signal, index) \
        always @(posedge signal) change(index, 1'b1); \
        always @(negedge signal) change(index, 1'b0);

    `WATCH(int1,    INT1)
    `WATCH(int2,    INT2)
    `WATCH(intov,   INTOV)
    `WATCH(share1,  SHARE1)
    `WATCH(share2,  SHARE2)
    `WATCH(share12, SHARE12)
    `WATCH(reset1,  RESET1)
    `WATCH(reset2,  RESET2)
    `WATCH(reset12, RESET12)
    `WATCH(strobe,  STROBE)
    `WATCH(int1_b,    INT1 + PHASES)
    `WATCH(int2_b,    INT2 + PHASES)
    `WATCH(intov_b,   INTOV + PHASES)
    `WATCH(share1_b,  SHARE1 + PHASES)
    `WATCH(share2_b,  SHARE2 + PHASES)
    `WATCH(share12_b, SHARE12 + PHASES)
    `WATCH(reset1_b,  RESET1 + PHASES)
    `WATCH(reset2_b,  RESET2 + PHASES)
    `WATCH(reset12_b, RESET12 + PHASES)
    `WATCH(strobe_b,  STROBE + PHASES)

    // -------------------------------------------------------------------------
    // Phase table in the middle of every half slot
    // -------------------------------------------------------------------------

    task sample;
        reg [PHASES-1:0] expected;
        integer index;
        begin
            samples = samples + 1;
            if (running)
                samples_run = samples_run + 1;
            expected = schedule(running, slot, level, partial);
            for (index = 0; index < PHASES; index = index + 1) begin
                if (outputs[index] !== expected[index])
                    fail("phase table", $sformatf("%0s is %b, expected %b (%0s, slot %0d, %0s half)",
                                                  name(index), outputs[index], expected[index],
                                                  running ? "run" : "reset", slot, level ? "high" : "low"));
                if (outputs[index + PHASES] !== ~expected[index])
                    fail("phase table", $sformatf("%0s is %b, expected %b", name(index + PHASES),
                                                  outputs[index + PHASES], ~expected[index]));
            end
            if (expected[SHARE2] && !expected[STROBE])
                withheld = withheld + 1;
            pairs(" at sample");
        end
    endtask

    // -------------------------------------------------------------------------
    // Clock, with the model stepped ahead of each edge
    // -------------------------------------------------------------------------

    task rise;
        begin
            if (stopping) begin
                running        = 0;
                stopping       = 0;
                run_changed_at = $time;
            end else if (running) begin
                slot = (slot + 1) % 4;
            end else if (sampled) begin
                running        = 1;
                slot           = 0;
                partial        = 1;
                run_changed_at = $time;
                releases       = releases + 1;
            end
            if (slot == 2)
                partial = 0;
            level     = 1;
            rising    = 1;
            edge_time = $time;
            clk       = 1;
        end
    endtask

    task fall;
        begin
            sampled = rst_n;
            if (!sampled && running) begin
                stopping   = 1;
                assertions = assertions + 1;
            end
            level     = 0;
            rising    = 0;
            edge_time = $time;
            clk       = 0;
        end
    endtask

    integer falls = 0;

    initial begin
        clk       = 0;
        level     = 0;
        rising    = 0;
        edge_time = 0;
        running   = 0;
        sampled   = 0;
        stopping  = 0;
        partial   = 0;
        slot      = 3;
        #(PERIOD);
        forever begin
            rise;
            #(high / 2);
            if (armed)
                sample;
            #(high - high / 2);
            fall;
            falls = falls + 1;
            #((PERIOD - high) / 2);

            // the kit's latches start unknown; two falling edges in reset settle them
            if (falls == 2)
                armed = 1;
            if (armed)
                sample;
            #(PERIOD - high - (PERIOD - high) / 2);
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    function integer offset(input integer index);
        offset = (2 * (index % OFFSETS) + 1) * PERIOD / (2 * OFFSETS);
    endfunction

    task release_at(input integer index);
        begin
            @(posedge clk);
            #(offset(index));
            rst_n = 1;
        end
    endtask

    task assert_in(input integer target, input integer index);
        begin
            @(posedge clk);
            while (!(running && slot == target))
                @(posedge clk);
            #(offset(index));
            rst_n = 0;
        end
    endtask

    integer target, index, runs;

    initial begin
        rst_n = 0;
        high  = PERIOD / 2;
        if ($value$plusargs("high=%d", high) && ($isunknown(high) || high < 900 || high > 1100)) begin
            fail("settings", $sformatf("high half %0d ps is outside 45 to 55 %% of %0d ps", high, PERIOD));
            $fatal(1, "phase order");
        end

        // reset after power-up, then a release and a long run
        repeat (4) @(posedge clk);
        release_at(0);
        repeat (4 * (FRAMES + 2)) @(posedge clk);

        // assertions in every slot at every offset, each followed by a release
        runs = 0;
        for (target = 0; target < 4; target = target + 1)
            for (index = 0; index < OFFSETS; index = index + 1) begin
                assert_in(target, index);
                repeat (3) @(posedge clk);
                release_at(index + target);
                repeat (4 * (runs % 3)) @(posedge clk);
                runs = runs + 1;
            end
        repeat (12) @(posedge clk);

        // every part of the run must have taken place
        if (releases != 1 + 4 * OFFSETS)
            fail("coverage", $sformatf("%0d releases, expected %0d", releases, 1 + 4 * OFFSETS));
        if (assertions != 4 * OFFSETS)
            fail("coverage", $sformatf("%0d assertions, expected %0d", assertions, 4 * OFFSETS));
        if (samples_run < 8 * FRAMES)
            fail("coverage", $sformatf("%0d half slots in run, expected at least %0d", samples_run, 8 * FRAMES));
        if (shares == 0 || marked == 0 || withheld == 0 || pair_checks == 0 || order_checks == 0)
            fail("coverage", $sformatf("shares %0d, marked %0d, withheld %0d, pair checks %0d, order checks %0d",
                                       shares, marked, withheld, pair_checks, order_checks));

        $display("phase order: high half %0d ps, %0d half slots (%0d in run), %0d releases, %0d assertions",
                 high, samples, samples_run, releases, assertions);
        $display("phase order: %0d shares, %0d marked by strobe, %0d half slots of withheld strobe, %0d cut short",
                 shares, marked, withheld, cut_short);
        if (fails != 0) begin
            $display("PHASE ORDER FAIL: %0d failures", fails);
            $fatal(1, "phase order");
        end
        $display("PHASE ORDER PASS");
        $finish(0);
    end

endmodule
