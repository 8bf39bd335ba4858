module word_lock #(
    parameter logic [15:0] FRAME   = 16'h00ff,
    parameter int          SETTLE  = 48,
    parameter int          MATCHES = 8,
    parameter int          WINDOW  = 64
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        start,
    input  logic        abort,
    input  logic [3:0]  slip_start,
    input  logic        exchange_start,
    input  logic [15:0] word,
    input  logic        word_valid,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  slip,
    output logic        exchange
);

    typedef enum logic [1:0] {IDLE, SETTLING, CHECKING} state_t;

    state_t     state;
    logic [4:0] candidate;
    logic [7:0] wait_count, window_count;
    logic [3:0] run;

    assign busy = state != IDLE;

    // candidates from the present alignment outward; the other exchange after all sixteen slips
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state        <= IDLE;
            candidate    <= '0;
            wait_count   <= '0;
            window_count <= '0;
            run          <= '0;
            done         <= 1'b0;
            fail         <= 1'b0;
            slip         <= '0;
            exchange     <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                state <= IDLE;
            end else if (start) begin
                candidate  <= '0;
                slip       <= slip_start;
                exchange   <= exchange_start;
                fail       <= 1'b0;
                wait_count <= '0;
                state      <= SETTLING;
            end else case (state)
                IDLE: ;

                SETTLING: begin
                    wait_count <= wait_count + 8'd1;
                    if (wait_count == 8'(SETTLE)) begin
                        window_count <= '0;
                        run          <= '0;
                        state        <= CHECKING;
                    end
                end

                CHECKING: begin
                    window_count <= window_count + 8'd1;
                    if (word_valid) run <= word == FRAME ? run + 4'd1 : '0;
                    if (word_valid && word == FRAME && run == 4'(MATCHES - 1)) begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end else if (window_count == 8'(WINDOW - 1)) begin
                        if (candidate == 5'd31) begin
                            fail  <= 1'b1;
                            done  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            candidate  <= candidate + 5'd1;
                            slip       <= slip + 4'd1;
                            exchange   <= candidate == 5'd15 ? ~exchange : exchange;
                            wait_count <= '0;
                            state      <= SETTLING;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
