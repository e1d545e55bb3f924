// ============================================================================
// wigmat_ctrl_tb.sv: self-checking bench of the bank code counter
// ============================================================================
`timescale 1ns / 1ps

module wigmat_ctrl_tb;

    // EN falls on the hundreds
    localparam int PERIOD = 100;
    localparam int LIMIT  = 1_000_000;

    // RST_N reaches the other flops at the second falling edge after it
    // rises, and READY and TEST then pass two more. With READY or TEST held
    // high, the first count or load is at the fifth falling edge.
    localparam int RELEASE_EDGES = 2;
    localparam int SYNC_EDGES    = 2;
    localparam int RESET_HOLD    = RELEASE_EDGES + SYNC_EDGES;

    logic       EN = 1'b0;
    logic       RST_N;
    logic       READY;
    logic       TEST;
    logic [3:0] CODE_IN;
    logic       DEC;
    logic [3:0] CODE;
    logic       DEC_OUT;

    int          checks     = 0;
    int          failures   = 0;
    bit          armed      = 1'b0;
    realtime     last_fall  = -1;
    realtime     last_reset = -1;
    int unsigned seed       = 7321;

    wigmat_ctrl dut (.*);
    load_model  load (.EN, .CODE, .DEC);

    always #(PERIOD / 2) EN = ~EN;

    // ========================================================================
    // Checks and waits
    // ========================================================================

    task automatic check(input bit ok, input string name, input string detail = "");
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t: %s", name, $realtime, detail);
        end
    endtask

    function automatic string seen();
        return $sformatf("CODE %0d, DEC_OUT %b, DEC %b", CODE, DEC_OUT, DEC);
    endfunction

    function automatic int stepped(input int code, input logic decision);
        if (decision)
            return code > 0 ? code - 1 : 0;
        return code < 15 ? code + 1 : 15;
    endfunction

    // code after counting up from 0, the first edges held
    function automatic int counted(input int edges, input int held);
        return edges > held ? edges - held : 0;
    endfunction

    // sample after a falling edge
    task automatic fall(input int count = 1);
        repeat (count) @(negedge EN);
        #1;
    endtask

    task automatic expect_code(input int code, input string name);
        check(CODE == code, name, $sformatf("%s, expected CODE %0d", seen(), code));
    endtask

    // count up from 0 over some falling edges, the first ones held
    task automatic expect_counting(input int edges, input int held, input string name);
        for (int edge_count = 1; edge_count <= edges; edge_count++) begin
            fall();
            expect_code(counted(edge_count, held), name);
        end
    endtask

    // sample between the edges
    task automatic mid_period(input bit mode, input string name);
        @(posedge EN);
        #10;
        if (mode)
            check(DEC_OUT == DEC, name, $sformatf("%s, DEC_OUT should follow DEC", seen()));
        else
            check(DEC_OUT == 1'b0, name, $sformatf("%s, DEC_OUT should be low", seen()));
    endtask

    task automatic dither(input int periods);
        repeat (periods) begin
            mid_period(1'b0, "dec_out_quiet");
            fall();
            check(int'(CODE) >= load.flip - 1 && int'(CODE) <= load.flip + 1, "dither",
                  $sformatf("%s, flip code %0d", seen(), load.flip));
        end
    endtask

    // reset clear of both edges
    task automatic restart(input int flip, input int rate, input int load_seed, input logic ready);
        @(posedge EN);
        #23 RST_N = 1'b0;
        READY = ready;
        TEST  = 1'b0;
        #1 check(CODE == 0 && DEC_OUT == 1'b0, "reset_async", seen());
        load.flip = flip;
        load.rate = rate;
        load.seed = load_seed;
        repeat (2) begin
            fall();
            check(CODE == 0 && DEC_OUT == 1'b0, "reset_hold", seen());
        end
        @(posedge EN);
        #17 RST_N = 1'b1;
    endtask

    // ========================================================================
    // Monitors
    // ========================================================================

    always @(negedge EN) last_fall = $realtime;
    always @(negedge RST_N) last_reset = $realtime;

    // Icarus 13 answers !$isunknown({CODE, DEC_OUT}) wrongly for known
    // values, so each output is tested on its own.
    always @(posedge EN or negedge EN)
        if (armed) begin
            #1;
            check(!($isunknown(CODE) || $isunknown(DEC_OUT)), "outputs_known", seen());
        end

    // changes only at edges
    always @(CODE)
        if (armed)
            check($realtime == last_fall || $realtime == last_reset, "edge_only",
                  $sformatf("CODE moved to %0d between edges", CODE));

    always @(DEC_OUT)
        if (armed)
            check($realtime == last_fall || $realtime == last_reset || $realtime == load.changed,
                  "edge_only", $sformatf("DEC_OUT moved to %b between edges", DEC_OUT));

    initial begin
        #LIMIT;
        $display("bench stopped at %0t before its summary", $realtime);
        $finish;
    end

    // ========================================================================
    // Cases
    // ========================================================================

    task automatic power_up();
        RST_N   = 1'bx;
        READY   = 1'bx;
        TEST    = 1'bx;
        CODE_IN = 4'bx;
        #3;
        RST_N   = 1'b0;
        READY   = 1'b0;
        TEST    = 1'b0;
        CODE_IN = 4'd0;
        armed   = 1'b1;
        #1 check(CODE == 0 && DEC_OUT == 1'b0, "reset_async", seen());
    endtask

    // READY rises after the fourth falling edge from the release, when the
    // reset has been let go, so only its own synchroniser holds the count.
    task automatic settle(input int flip, input int offset, input int rate);
        restart(flip, rate, 1000 + flip, 1'b0);
        repeat (3) begin
            fall();
            expect_code(0, "ready_hold");
        end

        @(negedge EN);
        #(offset) READY = 1'b1;
        for (int edge_count = 1; edge_count <= flip + SYNC_EDGES; edge_count++) begin
            fall();
            expect_code(counted(edge_count, SYNC_EDGES), edge_count <= SYNC_EDGES ? "ready_hold" : "settle");
        end
        dither(40);
    endtask

    // READY rising during the release waits for the reset
    task automatic ready_in_release();
        int held;

        for (int rise = 0; rise <= RELEASE_EDGES + 1; rise++) begin
            restart(rise + 3, 0, 500 + rise, 1'b0);
            repeat (rise) begin
                fall();
                expect_code(0, "reset_hold");
            end

            #20 READY = 1'b1;
            held = (rise > RELEASE_EDGES ? rise : RELEASE_EDGES) + SYNC_EDGES;
            for (int edge_count = rise + 1; edge_count <= held + load.flip; edge_count++) begin
                fall();
                expect_code(counted(edge_count, held), edge_count <= RESET_HOLD ? "reset_hold"
                            : edge_count <= held ? "ready_hold" : "settle");
            end
            dither(4);
        end
    endtask

    task automatic saturation();
        restart(16, 0, 1, 1'b1);
        expect_counting(15 + RESET_HOLD, RESET_HOLD, "settle");
        repeat (20) begin
            fall();
            expect_code(15, "saturate_high");
        end

        #9 load.flip = -1;
        for (int code = 14; code >= 0; code--) begin
            fall();
            expect_code(code, "saturate_low");
        end
        repeat (20) begin
            fall();
            expect_code(0, "saturate_low");
        end
    endtask

    // READY drops after the rising edge and passes the same two flops, so
    // the code counts twice more and clears on the third falling edge.
    task automatic ready_drop();
        load.flip = 16;
        fall(6);
        expect_code(6, "settle");

        @(posedge EN);
        #10 READY = 1'b0;
        fall();
        expect_code(7, "ready_drop");
        fall();
        expect_code(8, "ready_drop");
        repeat (4) begin
            fall();
            expect_code(0, "ready_drop");
        end

        @(negedge EN);
        #99 READY = 1'b1;
        expect_counting(SYNC_EDGES + 3, SYNC_EDGES, "ready_hold");
    endtask

    // short reset pulse
    task automatic reset_pulse();
        @(posedge EN);
        #20 RST_N = 1'b0;
        #1 check(CODE == 0 && DEC_OUT == 1'b0, "reset_async", seen());
        #4 RST_N = 1'b1;
        expect_counting(RESET_HOLD + 2, RESET_HOLD, "reset_hold");
    endtask

    // A release before a falling edge is taken at that edge and one after it
    // at the next. A release at the edge itself races the clock, so either
    // is accepted, but the code must stay 0 until one of them lets go.
    task automatic release_near_edge(input realtime offset);
        bit early = offset <= 0;
        bit late  = offset >= 0;

        // reset in the low phase
        load.flip = 16;
        @(negedge EN);
        #30 RST_N = 1'b0;
        READY = 1'b1;
        TEST  = 1'b0;
        #1 check(CODE == 0 && DEC_OUT == 1'b0, "reset_async", seen());
        fall();
        check(CODE == 0 && DEC_OUT == 1'b0, "reset_hold", seen());

        // release offset from the next falling edge
        @(posedge EN);
        fork
            #(PERIOD / 2 + offset) RST_N = 1'b1;
        join_none

        for (int edge_count = 0; edge_count <= RESET_HOLD + 2; edge_count++) begin
            fall();
            early &= CODE == counted(edge_count + 1, RESET_HOLD);
            late  &= CODE == counted(edge_count, RESET_HOLD);
            check(!$isunknown(CODE) && !$isunknown(DEC_OUT) && (early || late) && DEC_OUT == 1'b0,
                  "release_near_edge",
                  $sformatf("%s, %0d edges after a release %.3f ns from the edge", seen(), edge_count, offset));
        end
    endtask

    // CODE_IN clear of falling edges
    task automatic load_code(input int code, input string name);
        int moved = $urandom(seed) % 81 + 10;
        int held;

        fork
            begin
                #(moved - 1);
                held  = CODE;
                CODE_IN = code;
                #1 check(CODE == held, "test_load", $sformatf("%s, CODE_IN taken between edges", seen()));
            end
            mid_period(1'b1, "dec_out");
        join
        #(last_fall + PERIOD - 1 - $realtime);
        check(DEC_OUT == DEC, "dec_out", seen());
        fall();
        expect_code(code, name);
    endtask

    task automatic tester();
        int code;
        int loads[$] = '{12, 12, 12, 12, 3, 3, 3, 3, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15};
        int last;

        restart(8, 500, 77, 1'b1);
        fall(RESET_HOLD + load.flip);
        expect_code(load.flip, "settle");
        dither(6);
        #20 CODE_IN = 4'd12;

        // TEST rises mid-period
        @(posedge EN);
        #20 TEST = 1'b1;
        code = CODE;
        #1 check(CODE == code && DEC_OUT == 1'b0, "test_mid_period", seen());
        code = stepped(code, DEC);
        fall();
        check(CODE == code && DEC_OUT == 1'b0, "test_entry", $sformatf("%s, expected CODE %0d", seen(), code));
        mid_period(1'b0, "test_entry");
        code = stepped(code, DEC);
        fall();
        expect_code(code, "test_entry");
        check(DEC_OUT == DEC, "test_entry", $sformatf("%s, tester mode from the second falling edge", seen()));

        // loads and freeze
        mid_period(1'b1, "dec_out");
        fall();
        expect_code(12, "test_load");
        last = 12;
        repeat (12) loads.push_back($urandom(seed) % 16);
        loads.push_back(2);
        foreach (loads[index]) begin
            load_code(loads[index], loads[index] == last ? "test_freeze" : "test_load");
            last = loads[index];
        end

        // TEST falls 1 ns before edge
        @(posedge EN);
        #49 TEST = 1'b0;
        fall();
        expect_code(2, "test_exit");
        check(DEC_OUT == DEC, "test_exit", seen());
        mid_period(1'b1, "test_exit");
        fall();
        expect_code(2, "test_exit");
        check(DEC_OUT == 1'b0, "test_exit", seen());
        #9 CODE_IN = 4'd13;
        for (code = 3; code <= load.flip; code++) begin
            mid_period(1'b0, "dec_out_quiet");
            fall();
            expect_code(code, "count_after_exit");
        end
        dither(10);
    endtask

    // TEST pulse between edges
    task automatic test_glitch();
        int code;

        @(posedge EN);
        #5 TEST = 1'b1;
        #30 TEST = 1'b0;
        code = CODE;
        repeat (4) begin
            code = stepped(code, DEC);
            fall();
            expect_code(code, "test_glitch");
            mid_period(1'b0, "test_glitch");
        end
    endtask

    // TEST rises 1 ns after edge
    task automatic enter_tester(input int code);
        CODE_IN = code;
        @(negedge EN);
        #1 TEST = 1'b1;
        fall(2);
        check(DEC_OUT == DEC, "test_entry", seen());
        fall();
        expect_code(code, "test_load");
        mid_period(1'b1, "dec_out");
    endtask

    task automatic test_reset();
        // TEST removed during reset
        enter_tester(11);
        #20 RST_N = 1'b0;
        #1 check(CODE == 0 && DEC_OUT == 1'b0, "test_reset", seen());
        #10 TEST = 1'b0;
        fall();
        check(CODE == 0 && DEC_OUT == 1'b0, "test_reset", seen());
        @(posedge EN);
        #17 RST_N = 1'b1;
        for (int edge_count = 1; edge_count <= RESET_HOLD + 4; edge_count++) begin
            fall();
            expect_code(counted(edge_count, RESET_HOLD), "test_reset");
            mid_period(1'b0, "test_reset");
        end

        // TEST held through reset
        enter_tester(11);
        #20 RST_N = 1'b0;
        #1 check(CODE == 0 && DEC_OUT == 1'b0, "test_reset", seen());
        #9 RST_N = 1'b1;

        // Every call is inductive from here, so DEC is high and DEC_OUT
        // shows exactly when tester mode returns.
        load.flip = -1;
        for (int edge_count = 1; edge_count < RESET_HOLD; edge_count++) begin
            fall();
            check(CODE == 0 && DEC_OUT == 1'b0, "test_reset", seen());
            mid_period(1'b0, "test_reset");
        end
        fall();
        check(CODE == 0 && DEC_OUT == DEC, "test_reset", seen());
        check(DEC == 1'b1, "test_reset", $sformatf("%s, DEC should be high", seen()));
        fall();
        expect_code(11, "test_reset");

        #30 TEST = 1'b0;
        fall(2);
        expect_code(11, "test_exit");
        check(DEC_OUT == 1'b0, "test_exit", seen());
        fall();
        expect_code(stepped(11, 1'b1), "count_after_exit");
    endtask

    // tester mode without READY
    task automatic test_without_ready();
        restart(8, 500, 91, 1'b0);
        CODE_IN = 4'd5;
        fall(RELEASE_EDGES);
        @(posedge EN);
        #30 TEST = 1'b1;
        #1 check(CODE == 0 && DEC_OUT == 1'b0, "test_mid_period", seen());
        fall(2);
        check(CODE == 0 && DEC_OUT == DEC, "test_without_ready", seen());
        load_code(5, "test_without_ready");
        load_code(9, "test_without_ready");
        load_code(14, "test_without_ready");
        load_code(1, "test_without_ready");

        @(posedge EN);
        #30 TEST = 1'b0;
        #1 check(CODE == 1 && DEC_OUT == DEC, "test_mid_period", seen());
        fall(2);
        expect_code(1, "test_without_ready");
        check(DEC_OUT == 1'b0, "test_without_ready", seen());
        repeat (3) begin
            fall();
            expect_code(0, "test_without_ready");
        end
    endtask

    // ========================================================================
    // Run
    // ========================================================================

    int      offsets[16] = '{1, 99, 49, 51, 25, 75, 2, 98, 10, 90, 33, 66, 5, 95, 45, 55};
    realtime near[7]     = '{-1.0, -0.25, -0.001, 0.0, 0.001, 0.25, 1.0};

    initial begin
        $timeformat(-9, 0, " ns", 0);
        power_up();
        for (int flip = 0; flip < 16; flip++)
            settle(flip, offsets[flip], 100 + 50 * flip);
        ready_in_release();
        saturation();
        ready_drop();
        reset_pulse();
        foreach (near[index])
            release_near_edge(near[index]);
        tester();
        test_glitch();
        test_reset();
        test_without_ready();

        @(negedge EN);
        #50;
        $display("summary: checks = %0d, failures = %0d", checks, failures);
        $finish;
    end

endmodule
