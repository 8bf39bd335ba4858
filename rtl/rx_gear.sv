module rx_gear (
    input  logic        rck,
    input  logic        rst,
    input  logic [3:0]  rxe,
    input  logic [3:0]  rxo,
    input  logic        erre,
    input  logic        erro,
    input  logic [3:0]  slip,
    input  logic        exchange,
    output logic [19:0] word,
    output logic        word_write
);

    logic        phase;
    logic [2:0]  filled;
    logic [7:0]  data_byte, error_byte;
    logic [31:0] data_window, error_window;
    logic [15:0] data_word, error_word;
    logic [2:0]  first, second;

    // time order, earliest bit at 0
    always_comb begin
        for (int i = 0; i < 4; i++) begin
            data_byte[2*i]   = exchange ? rxo[i] : rxe[i];
            data_byte[2*i+1] = exchange ? rxe[i] : rxo[i];
        end
        error_byte    = '0;
        error_byte[6] = exchange ? erro : erre;
        error_byte[7] = exchange ? erre : erro;
    end

    // the slip only selects bits, so a new slip never adds or drops a word
    assign data_word  = data_window[{1'b0, slip} +: 16];
    assign error_word = error_window[{1'b0, slip} +: 16];
    assign first      = 3'd6 - slip[2:0];
    assign second     = 3'd7 - slip[2:0];

    always_ff @(posedge rck or posedge rst) begin
        if (rst) begin
            phase        <= 1'b0;
            filled       <= '0;
            data_window  <= '0;
            error_window <= '0;
            word         <= '0;
            word_write   <= 1'b0;
        end else begin
            phase        <= ~phase;
            data_window  <= {data_byte, data_window[31:8]};
            error_window <= {error_byte, error_window[31:8]};
            word_write   <= phase && filled == 3'd4;
            if (filled != 3'd4) filled <= filled + 3'd1;
            if (phase)
                word <= {error_word[{1'b1, second}], error_word[{1'b1, first}],
                         error_word[{1'b0, second}], error_word[{1'b0, first}], data_word};
        end
    end

endmodule
