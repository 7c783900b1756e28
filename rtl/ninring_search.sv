`timescale 1ns / 1ps

module ninring_search (
    input  logic       ref_clk,  // the ref pin; ref is a keyword in SystemVerilog
    input  logic       rst_n,
    input  logic       en,
    input  logic       clk_div4,
    output logic [3:0] band,
    output logic       cal,
    output logic       done,
    output logic       fail
);

    localparam logic [6:0] TARGET = 7'd48;
    localparam logic [6:0] DEAD_BELOW = 7'd8;
    localparam logic [6:0] BAND1_MIN_COUNT = 7'd44;
    localparam logic [6:0] COUNT_FULL = 7'd127;
    localparam logic [4:0] WINDOW_LAST = 5'd15;
    localparam logic [4:0] READ_TICK = 5'd18;

    // the search is held in reset while en is low
    logic reset_n;
    assign reset_n = rst_n & en;

    logic       window;
    logic       window_sync;
    logic       window_seen;
    logic [6:0] count;
    logic       clear_toggle;

    logic       arm;
    logic [4:0] tick;
    logic [1:0] bit_index;
    logic       clear_echo;
    logic       clear_last;
    logic       kept_any;
    logic       cleared_any;
    logic [6:0] kept_distance;
    logic [6:0] cleared_distance;

    // edge counter, clk_div4 domain
    ninring_sync window_synchronizer (
        .clk(clk_div4),
        .reset_n(reset_n),
        .d(window),
        .q(window_sync)
    );

    // the count saturates, because a wrapped count would make a fast band look slow
    always_ff @(posedge clk_div4 or negedge reset_n) begin
        if (!reset_n) begin
            window_seen <= 1'b0;
            count <= '0;
            clear_toggle <= 1'b0;
        end else begin
            window_seen <= window_sync;
            if (window_sync && !window_seen) begin
                count <= 7'd1;
                clear_toggle <= !clear_toggle;
            end else if (window_sync && count != COUNT_FULL) begin
                count <= count + 7'd1;
            end
        end
    end

    // a count left from the last trial would pass for a live ring, so every clear is echoed back
    ninring_sync clear_synchronizer (
        .clk(ref_clk),
        .reset_n(reset_n),
        .d(clear_toggle),
        .q(clear_echo)
    );

    // trial decision
    // count is read from the other domain only on the read tick, three ref cycles after the
    // window has closed. Two clk_div4 periods plus a late synchronizer stage can take up to
    // 39 ns at 55 MHz, and the count must then still be frozen for a full ref cycle.
    logic       running;
    logic       read;
    logic       next_trial;
    logic       keep;
    logic       dead;
    logic [3:0] trial_bit;
    logic [3:0] decided;
    logic [6:0] distance;
    logic [3:0] choice;

    assign running = window || tick != 5'd0;
    assign read = tick == READ_TICK;
    assign next_trial = read && !dead && bit_index != 2'd0;
    assign keep = count > TARGET;
    assign dead = count < DEAD_BELOW || clear_echo == clear_last;
    assign trial_bit = 4'b0001 << bit_index;
    assign decided = keep ? band : band & ~trial_bit;
    assign distance = keep ? count - TARGET : TARGET - count;

    // final choice between c (last kept trial) and c+1 (last cleared trial), nearer count wins
    // and a tie goes to c+1. When every trial is kept, band 15 stands.
    // When every trial is cleared, band 0 is never measured and band 1 stands from a count of 44.
    // Band 1 is the nearer above 960/(2 + x) MHz, 43.8 to 45.1 counts for x of 0.13 to 0.19.
    // Allowing one count of window phase, 44 lands band 1 above 430 MHz and band 0 below
    // 440 (1 + x) MHz, at most 524 MHz. At 45, band 0 could land at 535 MHz when x is 0.19.
    always_comb begin
        if (keep) begin
            choice = (!cleared_any || distance < cleared_distance) ? band : band + 4'd1;
        end else if (!kept_any) begin
            choice = count >= BAND1_MIN_COUNT ? band : band - 4'd1;
        end else begin
            choice = kept_distance < distance ? band - 4'd1 : band;
        end
    end

    // sequencer, ref domain
    // the window flop doubles as the second stage of the reset synchronizer, so the first
    // window opens on the second ref edge after release and done rises on the 78th
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            arm <= 1'b0;
            window <= 1'b0;
            tick <= '0;
        end else begin
            arm <= 1'b1;

            if (next_trial || (!running && arm && !done && !fail)) begin
                window <= 1'b1;
            end else if (tick == WINDOW_LAST) begin
                window <= 1'b0;
            end

            if (running) begin
                tick <= read ? 5'd0 : tick + 5'd1;
            end
        end
    end

    // decision registers, clocked only on the read edge
    // The gate also stays open until arm rises, because a simulation that starts in reset sees
    // no reset edge and applies the reset on clock edges. read is kept as a data enable for the
    // first edge after release.
    logic read_clk;

    ninring_clock_gate read_gate (
        .clk(ref_clk),
        .enable(read || !arm),
        .gated_clk(read_clk)
    );

    always_ff @(posedge read_clk or negedge reset_n) begin
        if (!reset_n) begin
            bit_index <= 2'd3;
            band <= 4'b1000;
            done <= 1'b0;
            fail <= 1'b0;
            clear_last <= 1'b0;
            kept_any <= 1'b0;
            cleared_any <= 1'b0;
            kept_distance <= '0;
            cleared_distance <= '0;
        end else if (read) begin
            clear_last <= clear_echo;
            if (dead) begin
                fail <= 1'b1;
            end else begin
                if (keep) begin
                    kept_any <= 1'b1;
                    kept_distance <= distance;
                end else begin
                    cleared_any <= 1'b1;
                    cleared_distance <= distance;
                end

                if (bit_index != 2'd0) begin
                    band <= decided | (trial_bit >> 1);
                    bit_index <= bit_index - 2'd1;
                end else begin
                    band <= choice;
                    done <= 1'b1;
                end
            end
        end
    end

    assign cal = !done;

endmodule
