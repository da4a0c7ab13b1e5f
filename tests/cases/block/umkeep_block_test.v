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

    reg reset_b, l_t, l_f, r_a, accept;
    wire l_e, r_t, r_f;

    umkeep_block dut (
        .reset_b(reset_b),
        .l_t(l_t),
        .l_f(l_f),
        .l_e(l_e),
        .r_t(r_t),
        .r_f(r_f),
        .r_a(r_a),
        .accept(accept)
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

    initial begin
        #TIME_LIMIT;
        fail($sformatf("time limit of %0d steps reached", TIME_LIMIT));
    end

    integer index;
    integer stall_taken;
    bit took;

    initial begin
        // Inputs are driven from the first step, not at time 0, so that every cell model
        // is already waiting on its inputs when they leave x.
        #1;
        reset_b = 1'b0;
        l_t = 1'b0;
        l_f = 1'b0;
        r_a = 1'b0;
        accept = 1'b0;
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
        pass;
    end

endmodule

`default_nettype wire
