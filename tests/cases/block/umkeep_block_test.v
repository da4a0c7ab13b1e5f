// Gate-level test of umkeep_block on the kit's functional models and our own

`timescale 1ns / 1ps
`default_nettype none

module umkeep_block_test;

    // limits in time steps of 1 ns
    localparam integer RESET_STEPS = 20;
    localparam integer SETTLE_STEPS = 5;
    localparam integer WAIT_STEPS = 100;
    localparam integer STALL_STEPS = 100;
    localparam integer TIME_LIMIT = 20000;

    // A WCHB stage is a half buffer: while stage k holds a bit, stage k-1 cannot take
    // the next one, so the four stages hold two bits when the output is stalled.
    localparam integer CAPACITY = 2;

    // bits go out from bit 0 up
    localparam integer FLOW_BITS = 10;
    localparam integer STALL_BITS = 6;
    localparam integer TOTAL_BITS = FLOW_BITS + STALL_BITS;
    localparam [FLOW_BITS-1:0] FLOW_SEQUENCE = 10'b1100101101;
    localparam [STALL_BITS-1:0] STALL_SEQUENCE = 6'b010110;

    // The voter part's clock has a 10 ns period, high for the first half. The kit's
    // flip-flop model changes its output CLOCK_TO_Q after the rising edge (UNIT_DELAY),
    // and a forced flip-flop is forced from that step to the same step one cycle later.
    localparam integer HALF_PERIOD = 5;
    localparam integer CLOCK_TO_Q = 1;
    localparam integer HIGH_CHECK = 3;
    localparam integer LOW_CHECK = 8;
    localparam integer VOTER_SEED = 1009;
    localparam integer RANDOM_CYCLES = 64;
    localparam integer FLOPS = 3;
    localparam integer FORCE_SPACING = 4;
    localparam integer VOTER_CYCLES = RANDOM_CYCLES + FLOPS * FORCE_SPACING;

    reg reset_b, l_t, l_f, r_a, accept;
    wire l_e, r_t, r_f;
    reg clock, vote_d;
    wire vote_q, vote_flag;

    umkeep_block dut (
        .reset_b(reset_b),
        .l_t(l_t),
        .l_f(l_f),
        .l_e(l_e),
        .r_t(r_t),
        .r_f(r_f),
        .r_a(r_a),
        .accept(accept),
        .clock(clock),
        .vote_d(vote_d),
        .vote_q(vote_q),
        .vote_flag(vote_flag)
    );

    reg done = 1'b0;
    reg watching = 1'b0;
    reg stalled = 1'b0;
    reg consumer_on = 1'b0;
    reg held;
    reg [TOTAL_BITS-1:0] sent;
    reg [TOTAL_BITS-1:0] received;
    integer sent_count = 0;
    integer received_count = 0;
    integer unknown;

    // voter part's reference model
    reg voter_started = 1'b0;
    reg voter_held = 1'b0;
    reg stored;
    reg latched;
    reg wrong;

    // ending
    task automatic fail(input string reason);
        done = 1'b1;
        $display("BLOCK TEST FAIL: %s", reason);
        $finish(0);
        #1;
    endtask

    task automatic pass;
        done = 1'b1;
        $display("BLOCK TEST PASS");
        $finish(0);
        #1;
    endtask

    // x and z checks
    task automatic check_net(input string name, input logic value);
        if (!(value === 1'b0 || value === 1'b1)) begin
            $display("x check: %s is %b at %0.1f ns", name, value, $realtime);
            unknown = unknown + 1;
        end
    endtask

    task automatic check_known;
        unknown = 0;
        check_net("reset_b", dut.reset_b);
        check_net("l_t", dut.l_t);
        check_net("l_f", dut.l_f);
        check_net("l_e", dut.l_e);
        check_net("r_t", dut.r_t);
        check_net("r_f", dut.r_f);
        check_net("r_a", dut.r_a);
        check_net("accept", dut.accept);
        check_net("pipeline.t1", dut.pipeline.t1);
        check_net("pipeline.t2", dut.pipeline.t2);
        check_net("pipeline.t3", dut.pipeline.t3);
        check_net("pipeline.t4", dut.pipeline.t4);
        check_net("pipeline.f1", dut.pipeline.f1);
        check_net("pipeline.f2", dut.pipeline.f2);
        check_net("pipeline.f3", dut.pipeline.f3);
        check_net("pipeline.f4", dut.pipeline.f4);
        check_net("pipeline.e1", dut.pipeline.e1);
        check_net("pipeline.e2", dut.pipeline.e2);
        check_net("pipeline.e3", dut.pipeline.e3);
        check_net("pipeline.e4", dut.pipeline.e4);
        check_net("environment.valid", dut.environment.valid);
        check_net("environment.taken", dut.environment.taken);
        check_net("environment.acknowledge", dut.environment.acknowledge);
        check_net("environment.r_e", dut.environment.r_e);
    endtask

    task automatic check_voter_known;
        unknown = 0;
        check_net("clock", dut.clock);
        check_net("vote_d", dut.vote_d);
        check_net("vote_flag", dut.vote_flag);
        check_net("voter.a", dut.voter.a);
        check_net("voter.b", dut.voter.b);
        check_net("voter.c", dut.voter.c);
        check_net("voter.voted", dut.voter.voted);
        check_net("voter.gate", dut.voter.gate);
        if (voter_held)
            check_net("vote_q", dut.vote_q);
    endtask

    // source
    task automatic wait_enable(input logic level, input integer limit, output bit reached);
        integer steps;
        steps = 0;
        while (l_e !== level && steps < limit) begin
            #1;
            steps = steps + 1;
        end
        reached = (l_e === level);
    endtask

    task automatic offer(input bit value, input integer limit, output bit took);
        bit ready;
        wait_enable(1'b1, WAIT_STEPS, ready);
        if (!ready)
            fail($sformatf("l_e stayed low for %0d steps before bit %0d", WAIT_STEPS, sent_count));
        l_t = value;
        l_f = ~value;
        wait_enable(1'b0, limit, took);
        if (took) begin
            sent[sent_count] = value;
            sent_count = sent_count + 1;
        end
    endtask

    task automatic withdraw;
        l_t = 1'b0;
        l_f = 1'b0;
    endtask

    task automatic wait_received(input integer count);
        integer steps;
        steps = 0;
        while (received_count < count && steps < WAIT_STEPS) begin
            #1;
            steps = steps + 1;
        end
        if (received_count != count)
            fail($sformatf("%0d bits received after %0d steps, %0d expected", received_count, steps, count));
    endtask

    task automatic compare(input integer count);
        integer index;
        for (index = 0; index < count; index = index + 1)
            if (received[index] !== sent[index])
                fail($sformatf("bit %0d received as %b, sent as %b", index, received[index], sent[index]));
    endtask

    // The consumer and the monitor act half a step after the source, so they never
    // race it for a net that changes in the same step.
    initial begin
        #1.5;
        forever begin
            if (consumer_on && !done) begin
                if (r_a === 1'b0 && (r_t === 1'b1 || r_f === 1'b1)) begin
                    held = r_t;
                    r_a = 1'b1;
                end else if (r_a === 1'b1 && r_t === 1'b0 && r_f === 1'b0) begin
                    if (received_count >= TOTAL_BITS)
                        fail($sformatf("more than %0d bits received", TOTAL_BITS));
                    received[received_count] = held;
                    received_count = received_count + 1;
                    r_a = 1'b0;
                end
            end
            #1;
        end
    end

    // monitor
    initial begin
        #1.5;
        forever begin
            if (watching && !done) begin
                check_known;
                if (unknown != 0)
                    fail($sformatf("%0d nets x or z at %0.1f ns", unknown, $realtime));
                if ((dut.pipeline.t1 & dut.pipeline.f1) | (dut.pipeline.t2 & dut.pipeline.f2)
                        | (dut.pipeline.t3 & dut.pipeline.f3) | (dut.pipeline.t4 & dut.pipeline.f4))
                    fail($sformatf("both rails of a stage high at %0.1f ns", $realtime));
                if (stalled && dut.environment.taken !== 1'b0)
                    fail($sformatf("bit taken through the output gate with accept low at %0.1f ns", $realtime));
            end
            #1;
        end
    end

    // voter monitor
    initial begin
        #1.5;
        forever begin
            if (voter_started && !done) begin
                check_voter_known;
                if (unknown != 0)
                    fail($sformatf("%0d voter nets x or z at %0.1f ns", unknown, $realtime));
            end
            #1;
        end
    end

    initial begin
        #TIME_LIMIT;
        fail($sformatf("time limit of %0d steps reached", TIME_LIMIT));
    end

    integer index;
    integer stall_taken;
    bit took;
    integer cycle;
    integer forced;
    integer released;
    integer seed;
    integer ones;
    string forced_name;

    // Each flip-flop in turn is forced wrong in the second cycle of its own stretch of
    // FORCE_SPACING cycles after the random run, and -1 means no flip-flop is forced.
    function automatic integer forced_flop(input integer at);
        if (at >= RANDOM_CYCLES && (at - RANDOM_CYCLES) % FORCE_SPACING == 1)
            return (at - RANDOM_CYCLES) / FORCE_SPACING;
        return -1;
    endfunction

    function automatic string flop_name(input integer flop);
        case (flop)
            0: return "flop_a";
            1: return "flop_b";
            2: return "flop_c";
            default: return "no flop";
        endcase
    endfunction

    // The force follows wrong, which holds the complement of the stored bit.
    task automatic force_flop(input integer flop);
        case (flop)
            0: force dut.voter.flop_a.Q = wrong;
            1: force dut.voter.flop_b.Q = wrong;
            2: force dut.voter.flop_c.Q = wrong;
        endcase
    endtask

    task automatic release_flop(input integer flop);
        case (flop)
            0: release dut.voter.flop_a.Q;
            1: release dut.voter.flop_b.Q;
            2: release dut.voter.flop_c.Q;
        endcase
    endtask

    task automatic check_voter(input string phase, input bit expected_q, input bit expected_flag);
        if (vote_q !== expected_q)
            fail($sformatf("vote_q wrong with %s forced: %b in the %s phase of cycle %0d at %0.1f ns, %b expected",
                forced_name, vote_q, phase, cycle, $realtime, expected_q));
        if (vote_flag !== expected_flag)
            fail($sformatf("vote_flag wrong with %s forced: %b in the %s phase of cycle %0d at %0.1f ns, %b expected",
                forced_name, vote_flag, phase, cycle, $realtime, expected_flag));
    endtask

    initial begin
        // Inputs are driven from the first step, not at time 0, so that every cell model
        // is already waiting on its inputs when they leave x.
        #1;
        reset_b = 1'b0;
        l_t = 1'b0;
        l_f = 1'b0;
        r_a = 1'b0;
        accept = 1'b0;
        clock = 1'b0;
        vote_d = 1'b0;
        repeat (RESET_STEPS) #1;
        reset_b = 1'b1;
        repeat (SETTLE_STEPS) #1;

        // known and empty after reset
        check_known;
        if (unknown != 0)
            fail($sformatf("%0d nets x or z after reset", unknown));
        if (l_e !== 1'b1 || r_t !== 1'b0 || r_f !== 1'b0)
            fail($sformatf("pipeline not empty after reset (l_e %b, r_t %b, r_f %b)", l_e, r_t, r_f));
        watching = 1'b1;
        consumer_on = 1'b1;

        // bits through with accept high
        accept = 1'b1;
        for (index = 0; index < FLOW_BITS; index = index + 1) begin
            offer(FLOW_SEQUENCE[index], WAIT_STEPS, took);
            if (!took)
                fail($sformatf("bit %0d not taken within %0d steps with accept high", index, WAIT_STEPS));
            withdraw;
        end
        wait_received(FLOW_BITS);
        compare(FLOW_BITS);
        $display("passed %0d bits with accept high", FLOW_BITS);

        // pipeline fills with accept low
        accept = 1'b0;
        stalled = 1'b1;
        stall_taken = 0;
        took = 1'b1;
        while (took && stall_taken < STALL_BITS) begin
            offer(STALL_SEQUENCE[stall_taken], STALL_STEPS, took);
            if (took) begin
                withdraw;
                stall_taken = stall_taken + 1;
            end
        end
        if (stall_taken != CAPACITY)
            fail($sformatf("%0d bits taken with accept low, %0d expected", stall_taken, CAPACITY));
        if (received_count != FLOW_BITS)
            fail($sformatf("%0d bits received with accept low", received_count - FLOW_BITS));
        if (r_t !== STALL_SEQUENCE[0] || r_f !== ~STALL_SEQUENCE[0])
            fail($sformatf("output holds r_t %b r_f %b with accept low, bit %b expected",
                r_t, r_f, STALL_SEQUENCE[0]));
        $display("held %0d bits with accept low, bit %0d refused for %0d steps",
            stall_taken, stall_taken, STALL_STEPS);

        // the refused bit and the rest once accept is high
        stalled = 1'b0;
        accept = 1'b1;
        wait_enable(1'b0, WAIT_STEPS, took);
        if (!took)
            fail($sformatf("bit %0d not taken within %0d steps of accept rising", stall_taken, WAIT_STEPS));
        sent[sent_count] = STALL_SEQUENCE[stall_taken];
        sent_count = sent_count + 1;
        withdraw;
        for (index = stall_taken + 1; index < STALL_BITS; index = index + 1) begin
            offer(STALL_SEQUENCE[index], WAIT_STEPS, took);
            if (!took)
                fail($sformatf("bit %0d not taken within %0d steps after the stall", index, WAIT_STEPS));
            withdraw;
        end
        wait_received(TOTAL_BITS);
        compare(TOTAL_BITS);
        $display("passed %0d bits after the stall", STALL_BITS);

        // nothing more arrives
        repeat (SETTLE_STEPS) #1;
        if (received_count != TOTAL_BITS)
            fail($sformatf("%0d bits received, %0d sent", received_count, TOTAL_BITS));

        // Voter part. The flip-flops have no reset, so the flag is checked for x from the
        // first rising edge and q from the first low phase, when the latch has first
        // opened onto known flip-flops.
        seed = VOTER_SEED;
        ones = 0;
        released = -1;
        vote_d = $random(seed);
        for (cycle = 0; cycle < VOTER_CYCLES; cycle = cycle + 1) begin
            forced = forced_flop(cycle);
            forced_name = flop_name(forced);

            // rising edge
            latched = stored;
            stored = vote_d;
            ones = ones + stored;
            clock = 1'b1;
            #CLOCK_TO_Q;
            if (released >= 0)
                release_flop(released);
            released = forced;
            wrong = ~stored;
            if (forced >= 0)
                force_flop(forced);
            voter_started = 1'b1;

            // high phase, q holds the bit of the cycle before
            #(HIGH_CHECK - CLOCK_TO_Q);
            if (cycle > 0)
                check_voter("high", latched, forced >= 0);

            // low phase, the latch follows the vote
            #(HALF_PERIOD - HIGH_CHECK);
            clock = 1'b0;
            vote_d = $random(seed);
            #(LOW_CHECK - HALF_PERIOD);
            check_voter("low", stored, forced >= 0);
            voter_held = 1'b1;
            #(2 * HALF_PERIOD - LOW_CHECK);

            if (cycle == RANDOM_CYCLES - 1)
                $display("held %0d random bits (%0d ones) through the voter", RANDOM_CYCLES, ones);
            if (forced >= 0)
                $display("outvoted %s forced wrong in cycle %0d", forced_name, cycle);
        end
        pass;
    end

endmodule

`default_nettype wire
