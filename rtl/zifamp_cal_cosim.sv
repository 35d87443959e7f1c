`timescale 1ns / 1ps

module zifamp_cal_cosim (
    // d_cosim's pins fill each vector from its most significant bit
    input  wire [6:0]  inputs,   // clk en q highgain track rate1 rate0
    output wire [11:0] outputs   // sh cclk chop half done g16 t5 t4 t3 t2 t1 t0
);

    zifamp_cal cal (
        .clk      (inputs[6]),
        .en       (inputs[5]),
        .q        (inputs[4]),
        .highgain (inputs[3]),
        .track    (inputs[2]),
        .rate     (inputs[1:0]),
        .sh       (outputs[11]),
        .cclk     (outputs[10]),
        .chop     (outputs[9]),
        .half     (outputs[8]),
        .done     (outputs[7]),
        .g16      (outputs[6]),
        .t        (outputs[5:0])
    );

endmodule
