`timescale 1ns / 1ps

module zifamp_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       q,
    input  logic       highgain,
    output logic       sh,
    output logic       cclk,
    output logic       half,
    output logic       done,
    output logic       g16,
    output logic [5:0] t
);

    localparam logic [4:0] WAIT_CYCLES = 5'd20;

    logic [4:0] wait_count;
    logic       search;
    logic [2:0] step;
    logic [5:0] pointer;
    logic [5:0] code;
    logic       sh_reg;
    logic       half_reg;
    logic       done_reg;
    logic       cclk_arm;
    logic       g16_reg;
    logic [5:0] code_kept;
    logic [5:0] code_next;

    // decision result and next trial
    assign code_kept = (q != code[5]) ? code & ~pointer : code;
    assign code_next = pointer[5] ? {q, 5'b10000} : code_kept | (pointer >> 1);

    // sequencer
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            wait_count <= '0;
            search     <= 1'b0;
            step       <= '0;
            pointer    <= '0;
            code       <= '0;
            sh_reg     <= 1'b0;
            half_reg   <= 1'b0;
            done_reg   <= 1'b0;
        end else if (!search && !done_reg) begin
            if (wait_count == WAIT_CYCLES) begin
                search  <= 1'b1;
                step    <= 3'b001;
                pointer <= 6'b100000;
            end else begin
                wait_count <= wait_count + 1'b1;
            end
        end else if (search) begin
            step   <= {step[1:0], step[2]};
            sh_reg <= step[0] | step[1];
            if (step[2]) begin
                code    <= code_next;
                pointer <= pointer >> 1;
                if (pointer[0]) begin
                    search   <= 1'b0;
                    step     <= '0;
                    half_reg <= 1'b0;
                    done_reg <= 1'b1;
                end else begin
                    half_reg <= 1'b1;
                end
            end
        end
    end

    // gain 16 only after the search, so calibration always runs at gain 4; highgain is taken on a
    // clock edge because the host drives it without regard to the clock
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            g16_reg <= 1'b0;
        else
            g16_reg <= done_reg & highgain;
    end

    // comparator clock, raised mid-cycle
    always_ff @(negedge clk or negedge en) begin
        if (!en)
            cclk_arm <= 1'b0;
        else
            cclk_arm <= step[2];
    end

    // The outputs are gated with en as well, so they read 0 from time zero in
    // simulation even when the first falling edge of en is not seen by the flops.
    assign sh   = en & sh_reg;
    assign cclk = en & cclk_arm & step[2];
    assign half = en & half_reg;
    assign done = en & done_reg;
    assign g16  = en & g16_reg;
    assign t    = {6{en}} & code;

endmodule
