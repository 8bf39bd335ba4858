module lms #(
    parameter int BLOCK       = 64,
    parameter int DEADBAND    = 8,
    parameter int BLOCKS      = 24,
    parameter int TIMEOUT     = 16384,
    parameter int LEVEL_START = 8,
    parameter int TAP_STEP    = 22,
    parameter int THR_STEP    = 20
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        init,
    input  logic [5:0]  zero_e,
    input  logic [5:0]  zero_o,
    input  logic        start,
    input  logic        track,
    input  logic        decision,
    input  logic [15:0] word,
    input  logic [15:0] expected,
    input  logic [3:0]  word_errors,
    input  logic        word_valid,
    input  logic [2:0]  shift,
    input  logic        exchange,
    output logic        done,
    output logic        moved,
    output logic        timed_out,
    output logic [4:0]  tap,
    output logic [5:0]  level_e,
    output logic [5:0]  level_o,
    output logic [1:0]  ffe
);

    logic [15:0] bits;
    logic [3:0]  bit_errors;
    logic        bits_valid, last_bit;
    logic [3:0]  position [4];
    logic signed [3:0] tap_step, even_step, odd_step;
    logic [6:0]  samples;
    logic [2:0]  sample_step;
    logic signed [11:0] tap_vote, even_vote, odd_vote;
    logic [7:0]  blocks;
    logic [15:0] cycles;
    logic [4:0]  tap_start;
    logic [5:0]  even_start, odd_start;
    logic        running;

    // the line's words are taken a cycle late, to keep the checker out of the vote's path
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            bits       <= '0;
            bit_errors <= '0;
            bits_valid <= 1'b0;
        end else begin
            bits       <= decision ? word : expected;
            bit_errors <= word_errors;
            bits_valid <= word_valid;
        end
    end

    always_comb begin
        position[0] = {1'b0, 3'd6 - shift};
        position[1] = {1'b0, 3'd7 - shift};
        position[2] = {1'b1, 3'd6 - shift};
        position[3] = {1'b1, 3'd7 - shift};
    end

    // sign-sign votes from the samples whose bit is a one
    always_comb begin
        logic data, previous, error, even_slicer;
        tap_step    = '0;
        even_step   = '0;
        odd_step    = '0;
        sample_step = '0;
        for (int i = 0; i < 4; i++) begin
            data        = bits[position[i]];
            previous    = position[i] == 4'd0 ? last_bit : bits[position[i] - 4'd1];
            error       = bit_errors[i];
            even_slicer = (i % 2 == 0) ^ exchange;
            if (data) begin
                sample_step = sample_step + 3'd1;
                tap_step    = tap_step + ((error == previous) ? 4'sd1 : -4'sd1);
                if (even_slicer) even_step = even_step + (error ? 4'sd1 : -4'sd1);
                else             odd_step  = odd_step + (error ? 4'sd1 : -4'sd1);
            end
        end
    end

    localparam logic signed [11:0] DEAD = 12'(DEADBAND);

    function automatic logic [5:0] nudge6(input logic [5:0] value, input logic signed [11:0] vote);
        if (vote > DEAD && value != 6'd63)      return value + 6'd1;
        else if (vote < -DEAD && value != 6'd0) return value - 6'd1;
        else                                                    return value;
    endfunction

    function automatic logic [4:0] nudge5(input logic [4:0] value, input logic signed [11:0] vote);
        if (vote > DEAD && value != 5'd31)      return value + 5'd1;
        else if (vote < -DEAD && value != 5'd0) return value - 5'd1;
        else                                                    return value;
    endfunction

    // one bit wider, so that a code at the top does not wrap
    function automatic logic far(input logic [5:0] a, input logic [5:0] b);
        return ({1'b0, a} > {1'b0, b} + 7'd1) || ({1'b0, b} > {1'b0, a} + 7'd1);
    endfunction

    // votes of a word, summed a cycle later; a full block moves the codes one cycle after that
    logic signed [3:0]  tap_word, even_word, odd_word;
    logic [2:0]         samples_word;
    logic               word_counted, block_ready;
    logic signed [11:0] tap_block, even_block, odd_block;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            tap          <= '0;
            level_e      <= 6'd40;
            level_o      <= 6'd40;
            last_bit     <= 1'b0;
            tap_word     <= '0;
            even_word    <= '0;
            odd_word     <= '0;
            samples_word <= '0;
            word_counted <= 1'b0;
            samples      <= '0;
            tap_vote     <= '0;
            even_vote    <= '0;
            odd_vote     <= '0;
            block_ready  <= 1'b0;
            tap_block    <= '0;
            even_block   <= '0;
            odd_block    <= '0;
            blocks       <= '0;
            cycles       <= '0;
            running      <= 1'b0;
            done         <= 1'b0;
            moved        <= 1'b0;
            timed_out    <= 1'b0;
            tap_start    <= '0;
            even_start   <= '0;
            odd_start    <= '0;
        end else begin
            done        <= 1'b0;
            block_ready <= 1'b0;

            if (bits_valid) last_bit <= bits[15];
            tap_word     <= tap_step;
            even_word    <= even_step;
            odd_word     <= odd_step;
            samples_word <= sample_step;
            word_counted <= bits_valid && (running || track) && !start;

            if (init) begin
                tap     <= '0;
                level_e <= zero_e + 6'(LEVEL_START);
                level_o <= zero_o + 6'(LEVEL_START);
            end

            if (start) begin
                running    <= 1'b1;
                blocks     <= '0;
                cycles     <= '0;
                samples    <= '0;
                tap_vote   <= '0;
                even_vote  <= '0;
                odd_vote   <= '0;
                timed_out  <= 1'b0;
                tap_start  <= tap;
                even_start <= level_e;
                odd_start  <= level_o;
            end else begin
                if (word_counted) begin
                    if ({1'b0, samples} + {5'd0, samples_word} >= 8'(BLOCK)) begin
                        samples     <= '0;
                        tap_vote    <= '0;
                        even_vote   <= '0;
                        odd_vote    <= '0;
                        tap_block   <= tap_vote + 12'(tap_word);
                        even_block  <= even_vote + 12'(even_word);
                        odd_block   <= odd_vote + 12'(odd_word);
                        block_ready <= 1'b1;
                    end else begin
                        samples   <= samples + 7'(samples_word);
                        tap_vote  <= tap_vote + 12'(tap_word);
                        even_vote <= even_vote + 12'(even_word);
                        odd_vote  <= odd_vote + 12'(odd_word);
                    end
                end

                if (block_ready) begin
                    tap     <= nudge5(tap, tap_block);
                    level_e <= nudge6(level_e, even_block);
                    level_o <= nudge6(level_o, odd_block);
                    if (running) blocks <= blocks + 8'd1;
                end

                if (running) cycles <= cycles + 16'd1;
                if (running && (blocks == 8'(BLOCKS) || cycles == 16'(TIMEOUT - 1))) begin
                    running   <= 1'b0;
                    done      <= 1'b1;
                    timed_out <= blocks != 8'(BLOCKS);
                    moved     <= far(level_e, even_start) || far(level_o, odd_start) ||
                                 far({1'b0, tap}, {1'b0, tap_start});
                end
            end
        end
    end

    // post-tap slices, k of 12 nearest to h1 / (h0 + h1), in two registered steps
    logic [15:0] main_cursor, post_cursor;
    logic [5:0]  level_over_zero;

    assign level_over_zero = level_e > zero_e ? level_e - zero_e : 6'd0;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            main_cursor <= '0;
            post_cursor <= '0;
            ffe         <= '0;
        end else begin
            post_cursor <= 16'(tap) * 16'(TAP_STEP);
            main_cursor <= 16'(level_over_zero) * 16'(THR_STEP);
            if      (24 * 20'(post_cursor) >= 5 * (20'(main_cursor) + 20'(post_cursor))) ffe <= 2'd3;
            else if (24 * 20'(post_cursor) >= 3 * (20'(main_cursor) + 20'(post_cursor))) ffe <= 2'd2;
            else if (24 * 20'(post_cursor) >= 1 * (20'(main_cursor) + 20'(post_cursor))) ffe <= 2'd1;
            else                                                                         ffe <= 2'd0;
        end
    end

endmodule
