`timescale 1ns / 1ps

module zifamp_cal_reset_tb;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       q = 1'bx;
    logic       highgain = 1'b0;
    logic       track = 1'b0;
    logic [1:0] rate = 2'd0;
    logic       sh, cclk, chop, half, done, g16;
    logic [5:0] t;
    integer     unknown = 0;
    integer     samples = 0;
    integer     decisions = 0;
    integer     done_rises = 0;
    integer     chop_rises = 0;

    zifamp_cal dut (.clk, .en, .q, .highgain, .track, .rate, .sh, .cclk, .chop, .half, .done, .g16, .t);

    always #250 clk = ~clk;

    // every output bit, sampled; x or z counts once per bit and sample
    task automatic sample(input string phase);
        logic [11:0] bits;
        bits = {sh, cclk, chop, half, done, g16, t};
        samples = samples + 1;
        for (int i = 0; i < 12; i++) begin
            if (bits[i] === 1'bx || bits[i] === 1'bz) begin
                unknown = unknown + 1;
                $display("unknown bit %0d of {sh cclk chop half done g16 t} at %0t ns, %s", i, $time, phase);
            end
        end
    endtask

    // after both clock edges, once the flops have settled
    task automatic cycles(input int count, input string phase);
        repeat (count) begin
            @(posedge clk) #10 sample(phase);
            @(negedge clk) #10 sample(phase);
        end
    endtask

    // the comparator answers each strobe with the other level, so every decision both keeps and clears
    always @(negedge cclk) begin
        if (en) begin
            q = decisions[0];
            decisions = decisions + 1;
        end
    end

    always @(posedge done) done_rises = done_rises + 1;
    always @(posedge chop) chop_rises = chop_rises + 1;

    initial begin
        // power-up with en low; q is unknown, as the latch has no reset
        #1 sample("power-up, en low");
        cycles(2, "en low");

        // the wait and the whole search with a changing comparator, then done
        q = 1'b0;
        en = 1'b1;
        #1 sample("en raised");
        cycles(42, "enabled");

        // gain select after done, both ways
        highgain = 1'b1;
        cycles(2, "highgain high");
        highgain = 1'b0;
        cycles(2, "highgain low");

        // tracking, through a new rate, track dropped and raised mid-window, and a new gain
        #100 track = 1'b1;
        cycles(20, "tracking");
        #100 rate = 2'd1;
        cycles(10, "tracking at rate 1");
        #100 track = 1'b0;
        cycles(3, "track low");
        #100 track = 1'b1;
        cycles(10, "track raised again");
        #100 highgain = 1'b1;
        cycles(10, "tracking at gain 16");

        // en dropped while tracking with highgain high
        #100 en = 1'b0;
        #1 sample("en dropped while tracking");
        cycles(1, "en low again");
        en = 1'b1;
        #1 sample("en raised again");
        cycles(30, "restarted with highgain and track high");
        en = 1'b0;
        #1 sample("en dropped mid-search");
        cycles(2, "en low at the end");

        $display("decisions = %0d", decisions);
        $display("chop_rises = %0d", chop_rises);
        $display("done_rises = %0d", done_rises);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
