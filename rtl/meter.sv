module meter #(
    parameter int SETTLE  = 32,
    parameter int TIMEOUT = 4096
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        start,
    input  logic [15:0] words_needed,
    input  logic        word_valid,
    input  logic [15:0] errors_a,
    input  logic [15:0] errors_b,
    input  logic [15:0] even_mask,
    output logic        done,
    output logic        timed_out,
    output logic [15:0] count_a,
    output logic [15:0] count_b,
    output logic [15:0] count_even,
    output logic [15:0] count_odd
);

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, DRAIN} state_t;

    state_t      state;
    logic [15:0] wait_count, words, cycles;
    logic [4:0]  ones_a, ones_b, ones_even, ones_odd;
    logic        ones_valid;

    function automatic logic [4:0] ones(input logic [15:0] v);
        logic [4:0] n;
        n = '0;
        for (int i = 0; i < 16; i++) n = n + {4'd0, v[i]};
        return n;
    endfunction

    function automatic logic [15:0] add(input logic [15:0] total, input logic [4:0] n);
        return (total > 16'hffff - 16'd16) ? 16'hffff : total + {11'd0, n};
    endfunction

    // counts of one word, added a cycle later
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            ones_a     <= '0;
            ones_b     <= '0;
            ones_even  <= '0;
            ones_odd   <= '0;
            ones_valid <= 1'b0;
        end else begin
            ones_a     <= ones(errors_a);
            ones_b     <= ones(errors_b);
            ones_even  <= ones(errors_b & even_mask);
            ones_odd   <= ones(errors_b & ~even_mask);
            ones_valid <= word_valid && state == COUNTING;
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state      <= IDLE;
            done       <= 1'b0;
            timed_out  <= 1'b0;
            wait_count <= '0;
            words      <= '0;
            cycles     <= '0;
            count_a    <= '0;
            count_b    <= '0;
            count_even <= '0;
            count_odd  <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                state      <= SETTLING;
                timed_out  <= 1'b0;
                wait_count <= '0;
            end else case (state)
                IDLE: ;

                SETTLING: begin
                    wait_count <= wait_count + 16'd1;
                    if (wait_count == 16'(SETTLE)) begin
                        state      <= COUNTING;
                        words      <= '0;
                        cycles     <= '0;
                        count_a    <= '0;
                        count_b    <= '0;
                        count_even <= '0;
                        count_odd  <= '0;
                    end
                end

                COUNTING: begin
                    cycles <= cycles + 16'd1;
                    if (word_valid) words <= words + 16'd1;
                    if (ones_valid) begin
                        count_a    <= add(count_a, ones_a);
                        count_b    <= add(count_b, ones_b);
                        count_even <= add(count_even, ones_even);
                        count_odd  <= add(count_odd, ones_odd);
                    end
                    if (word_valid && words == words_needed - 16'd1) begin
                        state <= DRAIN;
                    end else if (cycles == 16'(TIMEOUT - 1)) begin
                        state     <= IDLE;
                        done      <= 1'b1;
                        timed_out <= 1'b1;
                    end
                end

                DRAIN: begin
                    count_a    <= add(count_a, ones_a);
                    count_b    <= add(count_b, ones_b);
                    count_even <= add(count_even, ones_even);
                    count_odd  <= add(count_odd, ones_odd);
                    state      <= IDLE;
                    done       <= 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
