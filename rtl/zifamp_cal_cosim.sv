`timescale 1ns / 1ps

module zifamp_cal_cosim (
    // d_cosim's pins fill each vector from its most significant bit
    input  wire [3:0]  inputs,   // clk en q highgain
    output wire [10:0] outputs   // sh cclk half done g16 t5 t4 t3 t2 t1 t0
);

    zifamp_cal cal (
        .clk      (inputs[3]),
        .en       (inputs[2]),
        .q        (inputs[1]),
        .highgain (inputs[0]),
        .sh       (outputs[10]),
        .cclk     (outputs[9]),
        .half     (outputs[8]),
        .done     (outputs[7]),
        .g16      (outputs[6]),
        .t        (outputs[5:0])
    );

endmodule
