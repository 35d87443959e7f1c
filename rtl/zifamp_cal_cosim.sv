`timescale 1ns / 1ps

module zifamp_cal_cosim (
    // d_cosim's pins fill each vector from its most significant bit
    input  wire [2:0] inputs,   // clk en q
    output wire [9:0] outputs   // sh cclk half done t5 t4 t3 t2 t1 t0
);

    zifamp_cal cal (
        .clk  (inputs[2]),
        .en   (inputs[1]),
        .q    (inputs[0]),
        .sh   (outputs[9]),
        .cclk (outputs[8]),
        .half (outputs[7]),
        .done (outputs[6]),
        .t    (outputs[5:0])
    );

endmodule
