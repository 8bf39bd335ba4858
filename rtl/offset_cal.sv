module offset_cal #(
    parameter int SETTLE  = 16,
    parameter int WORDS   = 32,
    parameter int TIMEOUT = 1024
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        start,
    input  logic [15:0] word,
    input  logic [3:0]  word_errors,
    input  logic        word_valid,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic        timed_out,
    output logic [3:0]  failed,
    output logic [5:0]  code,
    output logic [5:0]  trim_de,
    output logic [5:0]  trim_do,
    output logic [5:0]  zero_ee,
    output logic [5:0]  zero_eo
);

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;

    state_t      state;
    logic [15:0] wait_count, words;
    logic [15:0] ones_de, ones_do, ones_ee, ones_eo;
    logic [3:0]  reference, majority, found;
    logic [5:0]  toggle [4];

    function automatic logic [3:0] ones8(input logic [7:0] v);
        logic [3:0] n;
        n = '0;
        for (int i = 0; i < 8; i++) n = n + {3'd0, v[i]};
        return n;
    endfunction

    // majority of ones, slicers in the order de, do, ee, eo
    always_comb begin
        majority[0] = ones_de > 16'(4 * WORDS);
        majority[1] = ones_do > 16'(4 * WORDS);
        majority[2] = ones_ee > 16'(WORDS);
        majority[3] = ones_eo > 16'(WORDS);
    end

    // a toggle on the first step or the last leaves no trim
    always_comb begin
        for (int s = 0; s < 4; s++)
            failed[s] = !found[s] || toggle[s] == 6'd1 || toggle[s] == 6'd63;
    end

    assign busy    = state != IDLE;
    assign fail    = timed_out || |failed;
    assign trim_de = toggle[0];
    assign trim_do = toggle[1];
    assign zero_ee = toggle[2];
    assign zero_eo = toggle[3];

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state      <= IDLE;
            done       <= 1'b0;
            timed_out  <= 1'b0;
            code       <= 6'd32;
            wait_count <= '0;
            words      <= '0;
            ones_de    <= '0;
            ones_do    <= '0;
            ones_ee    <= '0;
            ones_eo    <= '0;
            reference  <= '0;
            found      <= '0;
            for (int s = 0; s < 4; s++) toggle[s] <= 6'd32;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: if (start) begin
                    state      <= SETTLING;
                    code       <= '0;
                    found      <= '0;
                    timed_out  <= 1'b0;
                    wait_count <= '0;
                    for (int s = 0; s < 4; s++) toggle[s] <= '0;
                end

                SETTLING: begin
                    wait_count <= wait_count + 16'd1;
                    if (wait_count == 16'(SETTLE)) begin
                        state      <= COUNTING;
                        wait_count <= '0;
                        words      <= '0;
                        ones_de    <= '0;
                        ones_do    <= '0;
                        ones_ee    <= '0;
                        ones_eo    <= '0;
                    end
                end

                COUNTING: begin
                    wait_count <= wait_count + 16'd1;
                    if (word_valid) begin
                        words   <= words + 16'd1;
                        ones_de <= ones_de + {12'd0, ones8({word[14], word[12], word[10], word[8],
                                                           word[6], word[4], word[2], word[0]})};
                        ones_do <= ones_do + {12'd0, ones8({word[15], word[13], word[11], word[9],
                                                           word[7], word[5], word[3], word[1]})};
                        ones_ee <= ones_ee + {14'd0, 2'(word_errors[0]) + 2'(word_errors[2])};
                        ones_eo <= ones_eo + {14'd0, 2'(word_errors[1]) + 2'(word_errors[3])};
                    end

                    if (words == 16'(WORDS)) begin
                        if (code == 6'd0) begin
                            reference <= majority;
                        end else begin
                            for (int s = 0; s < 4; s++)
                                if (!found[s] && majority[s] != reference[s]) begin
                                    found[s]  <= 1'b1;
                                    toggle[s] <= code;
                                end
                        end

                        if (code == 6'd63 || (found | (majority ^ reference)) == 4'hf && code != 6'd0) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            state      <= SETTLING;
                            code       <= code + 6'd1;
                            wait_count <= '0;
                        end
                    end else if (wait_count == 16'(TIMEOUT - 1)) begin
                        state     <= IDLE;
                        done      <= 1'b1;
                        timed_out <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
