// Latch testbench in which D moves LEAD ns before each fall of a GATE pulse WIDTH ns wide
`timescale 1ns / 1ps

module latch_checks;
    parameter real LEAD = 2.0;
    parameter real WIDTH = 4.0;
    parameter real SETTLE = 5.0;
    parameter integer PULSES = 4;

    reg D, GATE;
    wire Q;
    integer pulse;
    integer unknown = 0;
    reg known = 1'b0;

    umkeep__dicelat_1 dut (.Q(Q), .D(D), .GATE(GATE));

    // x or z on Q once it has held a value
    always @(Q) begin
        if (Q === 1'b0 || Q === 1'b1)
            known = 1'b1;
        else if (known)
            unknown = unknown + 1;
    end

    // D alternates, so each pulse stores the other level
    initial begin
        D = 1'b0;
        GATE = 1'b0;
        #SETTLE;
        for (pulse = 0; pulse < PULSES; pulse = pulse + 1) begin
            GATE = 1'b1;
            #(WIDTH - LEAD) D = ~D;
            #LEAD GATE = 1'b0;
            #SETTLE $display("=%b %b", D, Q);
        end
        $display("unknown %0d", unknown);
        $finish;
    end
endmodule
