`timescale 1ns / 1ps

module zifamp_cal_reset_tb;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       q = 1'bx;
    logic       highgain = 1'b0;
    logic       sh, cclk, half, done, g16;
    logic [5:0] t;
    integer     unknown = 0;
    integer     samples = 0;

    zifamp_cal dut (.clk, .en, .q, .highgain, .sh, .cclk, .half, .done, .g16, .t);

    always #250 clk = ~clk;

    // every output bit, sampled; x or z counts once per bit and sample
    task automatic sample(input string phase);
        logic [10:0] bits;
        bits = {sh, cclk, half, done, g16, t};
        samples = samples + 1;
        for (int i = 0; i < 11; i++) begin
            if (bits[i] === 1'bx || bits[i] === 1'bz) begin
                unknown = unknown + 1;
                $display("unknown bit %0d of {sh cclk half done g16 t} at %0t ns, %s", i, $time, phase);
            end
        end
    endtask

    initial begin
        // power-up with en low, before and after the first clock edges; q is unknown, as the latch has no reset
        #1 sample("power-up, en low");
        repeat (4) @(negedge clk) sample("en low");

        // enabled, waiting and then searching with a known comparator
        q = 1'b0;
        en = 1'b1;
        repeat (30) @(negedge clk) sample("enabled");

        // en dropped mid-search: reset again
        en = 1'b0;
        #1 sample("en dropped");
        repeat (3) @(negedge clk) sample("en low again");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
