module c2_glue (input a, input b, input c, input d, output y, output z);
    wire ready, acknowledge, held;

    assign ready = (a & b) | c;
    assign acknowledge = ~(c ^ d);

    umkeep__c2_1 hold (.A(ready), .B(acknowledge), .Y(held));

    assign y = held ^ a;
    assign z = ~held;
endmodule
