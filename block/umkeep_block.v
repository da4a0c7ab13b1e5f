// Umkeep block, our row cells beside kit cells through the OpenROAD flow

`default_nettype none

// A four-stage, 1-bit dual-rail WCHB pipeline. In each stage a C-element of our own
// (umkeep__c2_1) on each rail passes the left data on once the right stage's enable
// agrees, and a kit NOR raises the stage's enable again when both rails are low.
// The enable loops are combinational, so every cell is instanced by hand.
module wchb_pipeline (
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
    umkeep__c2_1 stage1_true (.A(l_t), .B(e2), .Y(t1));
    umkeep__c2_1 stage1_false (.A(l_f), .B(e2), .Y(f1));
    sky130_fd_sc_hd__nor2_1 stage1_enable (.A(t1), .B(f1), .Y(e1));

    // stage 2
    umkeep__c2_1 stage2_true (.A(t1), .B(e3), .Y(t2));
    umkeep__c2_1 stage2_false (.A(f1), .B(e3), .Y(f2));
    sky130_fd_sc_hd__nor2_1 stage2_enable (.A(t2), .B(f2), .Y(e2));

    // stage 3
    umkeep__c2_1 stage3_true (.A(t2), .B(e4), .Y(t3));
    umkeep__c2_1 stage3_false (.A(f2), .B(e4), .Y(f3));
    sky130_fd_sc_hd__nor2_1 stage3_enable (.A(t3), .B(f3), .Y(e3));

    // stage 4
    umkeep__c2_1 stage4_true (.A(t3), .B(r_e), .Y(t4));
    umkeep__c2_1 stage4_false (.A(f3), .B(r_e), .Y(f4));
    sky130_fd_sc_hd__nor2_1 stage4_enable (.A(t4), .B(f4), .Y(e4));

    assign l_e = e1;
    assign r_t = t4;
    assign r_f = f4;

endmodule

module umkeep_block (
    input  wire l_t,
    input  wire l_f,
    output wire l_e,
    output wire r_t,
    output wire r_f,
    input  wire r_e
);

    wchb_pipeline pipeline (
        .l_t(l_t),
        .l_f(l_f),
        .l_e(l_e),
        .r_t(r_t),
        .r_f(r_f),
        .r_e(r_e)
    );

endmodule

`default_nettype wire
