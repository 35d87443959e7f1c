`timescale 1ns / 1ps

module zifamp_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       q,
    input  logic       highgain,
    input  logic       track,
    input  logic [1:0] rate,
    output logic       sh,
    output logic       cclk,
    output logic       chop,
    output logic       half,
    output logic       done,
    output logic       g16,
    output logic [5:0] t
);

    localparam logic [4:0] WAIT_CYCLES = 5'd20;
    localparam logic [6:0] RUN_LIMIT = 7'd64;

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
    logic       g16_next;
    logic [5:0] code_kept;
    logic [5:0] code_next;

    // decision result and next trial
    assign code_kept = (q != code[5]) ? code & ~pointer : code;
    assign code_next = pointer[5] ? {q, 5'b10000} : code_kept | (pointer >> 1);

    // tracker state
    logic       track_reg;
    logic [1:0] rate_reg;
    logic       running;
    logic       running_next;
    logic       restart;
    logic       cycle;
    logic [1:0] slot;
    logic [1:0] slot_draw;
    logic [15:0] lfsr;
    logic       high0, high1, high0_seen, high1_seen;
    logic       low_arm, low_seen;
    logic       chop_reg;
    logic       restart_seen;
    logic       done_seen;
    logic [5:0] trim;
    logic       first_vote;
    logic [8:0] pairs;
    logic [8:0] votes_up;
    logic [8:0] votes_down;
    logic [8:0] pairs_per_window;
    logic       decision;
    logic       pair_done;
    logic       pair_up;
    logic       pair_down;
    logic       window_end;
    logic [8:0] window_up;
    logic [8:0] window_down;
    logic       want_up;
    logic       want_down;
    logic       moved;
    logic       last_up;
    logic [6:0] run_needed;
    logic [6:0] run_count;
    logic [4:0] magnitude;
    logic       at_top;
    logic       at_bottom;

    // sequencer
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            wait_count <= '0;
            search     <= 1'b0;
            step       <= '0;
            pointer    <= '0;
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
    assign g16_next = done_reg & highgain;

    always_ff @(posedge clk or negedge en) begin
        if (!en)
            g16_reg <= 1'b0;
        else
            g16_reg <= g16_next;
    end

    // comparator clock of the search, raised mid-cycle
    always_ff @(negedge clk or negedge en) begin
        if (!en)
            cclk_arm <= 1'b0;
        else
            cclk_arm <= step[2];
    end

    // tracking runs in windows of two cycles, one decision in each; a rising track, a new gain or a new
    // rate stops it for one cycle, so that the next window starts clean and the reversal run restarts
    assign restart = (track & ~track_reg) | (g16_next != g16_reg) | (rate != rate_reg);
    assign running_next = done_reg & track & ~restart;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            track_reg    <= 1'b0;
            rate_reg     <= 2'b00;
            restart_seen <= 1'b0;
            running      <= 1'b0;
            cycle     <= 1'b0;
            slot      <= 2'd0;
            lfsr      <= 16'hace1;
        end else begin
            track_reg    <= track;
            rate_reg     <= rate;
            restart_seen <= restart;
            running      <= running_next;
            if (running_next && (!running || cycle)) begin
                cycle <= 1'b0;
                slot  <= slot_draw;
                lfsr  <= {lfsr[14:0], lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3]};
            end else begin
                cycle <= 1'b1;
            end
        end
    end

    // decision instant: the clock-high half of the first cycle (slot 0), its low half (1) or the high half
    // of the second cycle (2); the low half of the second cycle is left for the comparator's precharge
    assign slot_draw = 2'(lfsr[3:0] % 4'd3);

    // each pulse is a set flop and its copy on the other edge, so it ends half a cycle later whatever
    // happens to running meanwhile
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            high0    <= 1'b0;
            high1    <= 1'b0;
            low_seen <= 1'b0;
        end else begin
            high0    <= running_next && (!running || cycle) && slot_draw == 2'd0;
            high1    <= running_next && running && !cycle && slot == 2'd2;
            low_seen <= low_arm;
        end
    end

    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            high0_seen <= 1'b0;
            high1_seen <= 1'b0;
            low_arm    <= 1'b0;
        end else begin
            high0_seen <= high0;
            high1_seen <= high1;
            low_arm    <= running && !cycle && slot == 2'd1;
        end
    end

    // chop changes with the last decision of each window, half a clock cycle (250 ns) before the next window can fire
    always_ff @(negedge clk or negedge en) begin
        if (!en)
            chop_reg <= 1'b0;
        else if (running && cycle)
            chop_reg <= ~chop_reg;
        else if (!running)
            chop_reg <= 1'b0;
    end

    // votes: a pair whose plain and chopped decisions agree; decision high means outp above outn. q is read
    // on the falling edge after the window's last strobe, while the comparator's latch holds it
    assign decision = q ^ chop_reg;
    assign pair_done = running && running_next && cycle && chop_reg;
    assign pair_up = pair_done && !first_vote && !decision;
    assign pair_down = pair_done && first_vote && decision;

    always_comb begin
        case (rate_reg)
            2'd0: pairs_per_window = 9'd4;
            2'd1: pairs_per_window = 9'd16;
            2'd2: pairs_per_window = 9'd64;
            default: pairs_per_window = 9'd256;
        endcase
    end

    assign window_end = pair_done && (pairs + 1'b1 == pairs_per_window);
    assign window_up = votes_up + pair_up;
    assign window_down = votes_down + pair_down;
    assign want_up = window_end && {window_up, 3'b000} >= pairs_per_window * 4'd7;
    assign want_down = window_end && {window_down, 3'b000} >= pairs_per_window * 4'd7;

    // search code
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            code <= '0;
        else if (search && step[2])
            code <= code_next;
    end

    // tracked code: the signed code (t5 low is positive) steps up when the output is low, so the trim pulls
    // it up
    assign magnitude = trim[4:0];
    assign at_top = !trim[5] && magnitude == 5'd31;
    assign at_bottom = trim[5] && magnitude == 5'd31;

    // The tracked code steps on the falling edge, so the output has settled on it before the next window's
    // first strobe. On the rising edge a step would meet a strobe in the first slot at the same instant, and
    // that decision would still see the old code.
    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            done_seen  <= 1'b0;
            trim       <= '0;
            first_vote <= 1'b0;
            pairs      <= '0;
            votes_up   <= '0;
            votes_down <= '0;
            moved      <= 1'b0;
            last_up    <= 1'b0;
            run_needed <= 7'd1;
            run_count  <= '0;
        end else if (!done_seen) begin
            done_seen <= done_reg;
            trim      <= code;
        end else if (!running) begin
            first_vote <= 1'b0;
            pairs      <= '0;
            votes_up   <= '0;
            votes_down <= '0;
            if (restart_seen) begin
                run_needed <= 7'd1;
                run_count  <= '0;
            end
        end else if (cycle && running_next) begin
            if (!chop_reg)
                first_vote <= decision;
            if (window_end) begin
                pairs      <= '0;
                votes_up   <= '0;
                votes_down <= '0;
            end else if (pair_done) begin
                pairs      <= pairs + 1'b1;
                votes_up   <= window_up;
                votes_down <= window_down;
            end

            // a step against the last one waits for a run of such windows, which doubles at each reversal
            if ((want_up && !at_top) || (want_down && !at_bottom)) begin
                if (!moved || last_up == want_up) begin
                    trim       <= step_code(trim, want_up);
                    moved      <= 1'b1;
                    last_up    <= want_up;
                    run_needed <= 7'd1;
                    run_count  <= '0;
                end else if (run_count + 1'b1 >= run_needed) begin
                    trim       <= step_code(trim, want_up);
                    last_up    <= want_up;
                    run_needed <= (run_needed >= RUN_LIMIT / 2) ? RUN_LIMIT : run_needed << 1;
                    run_count  <= '0;
                end else begin
                    run_count <= run_count + 1'b1;
                end
            end else if (window_end) begin
                run_count <= '0;
            end
        end
    end


    // one lsb up or down as a sign-magnitude code, through zero
    function automatic logic [5:0] step_code(input logic [5:0] value, input logic up);
        if (value[4:0] == 5'd0)
            return {~up, 5'd1};
        else if (value[5] == up)
            return {value[5], value[4:0] - 5'd1};
        else
            return {value[5], value[4:0] + 5'd1};
    endfunction

    // The outputs are gated with en as well, so they read 0 from time zero in
    // simulation even when the first falling edge of en is not seen by the flops.
    assign sh   = en & sh_reg;
    assign cclk = en & ((cclk_arm & step[2]) | (high0 & ~high0_seen) | (high1 & ~high1_seen)
                        | (low_arm & ~low_seen));
    assign chop = en & chop_reg;
    assign half = en & half_reg;
    assign done = en & done_reg;
    assign g16  = en & g16_reg;
    assign t    = {6{en}} & (done_seen ? trim : code);

endmodule
