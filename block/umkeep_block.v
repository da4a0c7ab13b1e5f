// Umkeep block, our row cells beside kit cells through the OpenROAD flow

`default_nettype none

// A four-stage, 1-bit dual-rail WCHB pipeline. In each stage a C-element with reset
// (umkeep__c2rn_1) on each rail passes the left data on once the right stage's enable
// agrees, and a kit NOR raises the stage's enable again when both rails are low. While
// reset_b is low every rail is cleared, so the pipeline leaves reset empty.
// The enable loops are combinational, so every cell is instanced by hand.
module wchb_pipeline (
    input  wire reset_b,
    input  wire l_t,
    input  wire l_f,
    output wire l_e,
    output wire r_t,
    output wire r_f,
    input  wire r_e
);

    wire t1, t2, t3, t4;
    wire f1, f2, f3, f4;
    wire e1, e2, e3, e4;

    // stage 1
    umkeep__c2rn_1 stage1_true (.A(l_t), .B(e2), .RESET_B(reset_b), .Y(t1));
    umkeep__c2rn_1 stage1_false (.A(l_f), .B(e2), .RESET_B(reset_b), .Y(f1));
    sky130_fd_sc_hd__nor2_1 stage1_enable (.A(t1), .B(f1), .Y(e1));

    // stage 2
    umkeep__c2rn_1 stage2_true (.A(t1), .B(e3), .RESET_B(reset_b), .Y(t2));
    umkeep__c2rn_1 stage2_false (.A(f1), .B(e3), .RESET_B(reset_b), .Y(f2));
    sky130_fd_sc_hd__nor2_1 stage2_enable (.A(t2), .B(f2), .Y(e2));

    // stage 3
    umkeep__c2rn_1 stage3_true (.A(t2), .B(e4), .RESET_B(reset_b), .Y(t3));
    umkeep__c2rn_1 stage3_false (.A(f2), .B(e4), .RESET_B(reset_b), .Y(f3));
    sky130_fd_sc_hd__nor2_1 stage3_enable (.A(t3), .B(f3), .Y(e3));

    // stage 4
    umkeep__c2rn_1 stage4_true (.A(t3), .B(r_e), .RESET_B(reset_b), .Y(t4));
    umkeep__c2rn_1 stage4_false (.A(f3), .B(r_e), .RESET_B(reset_b), .Y(f4));
    sky130_fd_sc_hd__nor2_1 stage4_enable (.A(t4), .B(f4), .Y(e4));

    assign l_e = e1;
    assign r_t = t4;
    assign r_f = f4;

endmodule

// The right-hand environment. The pipeline's output goes both to the consumer outside
// the block, which acknowledges on r_a, and to a gate that lets the bit through only
// while accept is high. The asymmetric C-element (umkeep__ac2p_1) raises taken once the
// bit is valid and accept is high, and drops it as soon as the bit returns to neutral,
// so a low accept stalls the pipeline between bits but never in the middle of a
// handshake. The C-element (umkeep__c2_1) joins the two acknowledges, and the last
// stage is enabled again once both have fallen.
module output_join (
    input  wire r_t,
    input  wire r_f,
    input  wire r_a,
    input  wire accept,
    output wire r_e
);

    wire valid, taken, acknowledge;

    sky130_fd_sc_hd__or2_1 output_valid (.A(r_t), .B(r_f), .X(valid));
    umkeep__ac2p_1 output_gate (.A(valid), .B(accept), .Y(taken));
    umkeep__c2_1 output_acknowledge (.A(taken), .B(r_a), .Y(acknowledge));
    sky130_fd_sc_hd__inv_1 output_enable (.A(acknowledge), .Y(r_e));

endmodule

// The voter part. Three kit flip-flops take the same bit on the rising edge of the
// clock, and vote3e_1 gives their majority and a flag that is high while they disagree.
// The DICE latch is open while the clock is low, so it takes the voted bit once the
// flip-flops have settled and holds it through the next rising edge. A single upset
// flip-flop therefore shows only on the flag, never on q.
module voted_register (
    input  wire clock,
    input  wire d,
    output wire q,
    output wire flag
);

    wire a, b, c, voted, gate;

    // three copies of the bit
    sky130_fd_sc_hd__dfxtp_1 flop_a (.CLK(clock), .D(d), .Q(a));
    sky130_fd_sc_hd__dfxtp_1 flop_b (.CLK(clock), .D(d), .Q(b));
    sky130_fd_sc_hd__dfxtp_1 flop_c (.CLK(clock), .D(d), .Q(c));

    // vote and hold
    umkeep__vote3e_1 vote (.A(a), .B(b), .C(c), .Y(voted), .E(flag));
    sky130_fd_sc_hd__inv_1 hold_gate (.A(clock), .Y(gate));
    umkeep__dicelat_1 hold (.D(voted), .GATE(gate), .Q(q));

endmodule

module umkeep_block (
    input  wire reset_b,
    input  wire l_t,
    input  wire l_f,
    output wire l_e,
    output wire r_t,
    output wire r_f,
    input  wire r_a,
    input  wire accept,
    input  wire clock,
    input  wire vote_d,
    output wire vote_q,
    output wire vote_flag
);

    wire r_e;

    wchb_pipeline pipeline (
        .reset_b(reset_b),
        .l_t(l_t),
        .l_f(l_f),
        .l_e(l_e),
        .r_t(r_t),
        .r_f(r_f),
        .r_e(r_e)
    );

    output_join environment (
        .r_t(r_t),
        .r_f(r_f),
        .r_a(r_a),
        .accept(accept),
        .r_e(r_e)
    );

    voted_register voter (
        .clock(clock),
        .d(vote_d),
        .q(vote_q),
        .flag(vote_flag)
    );

endmodule

`default_nettype wire
