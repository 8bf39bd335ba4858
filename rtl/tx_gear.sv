module tx_gear (
    input  logic        tck,
    input  logic        rst,
    input  logic [16:0] word,
    input  logic        word_valid,
    output logic        word_read,
    output logic [7:0]  txd,
    output logic        oe
);

    logic       phase;
    logic [7:0] upper;
    logic       upper_oe;

    // the fifo pops at the end of phase 1, so its word is ready for the low byte
    assign word_read = phase;

    always_ff @(posedge tck or posedge rst) begin
        if (rst) begin
            phase    <= 1'b0;
            upper    <= '0;
            upper_oe <= 1'b0;
            txd      <= '0;
            oe       <= 1'b0;
        end else begin
            phase <= ~phase;
            if (!phase) begin
                if (word_valid && word[16]) begin
                    txd      <= word[7:0];
                    upper    <= word[15:8];
                    oe       <= 1'b1;
                    upper_oe <= 1'b1;
                end else begin
                    txd      <= '0;
                    upper    <= '0;
                    oe       <= 1'b0;
                    upper_oe <= 1'b0;
                end
            end else begin
                txd <= upper;
                oe  <= upper_oe;
            end
        end
    end

endmodule
