module gray_fifo #(
    parameter int WIDTH        = 16,
    parameter bit WRITE_PAIRED = 1'b0,
    parameter bit READ_PAIRED  = 1'b0
) (
    input  logic             wr_clk,
    input  logic             wr_rst,
    input  logic             wr_en,
    input  logic [WIDTH-1:0] wr_data,
    output logic             overflow,

    input  logic             rd_clk,
    input  logic             rd_rst,
    input  logic             rd_en,
    output logic [WIDTH-1:0] rd_data,
    output logic             rd_valid,
    output logic             underflow
);

    localparam int DEPTH = 8;
    // the write pointer arrives two read cycles late, so two words seen means about four stored
    localparam logic [3:0] START = 4'd2;

    logic [WIDTH-1:0] store [DEPTH];
    logic [3:0] wr_bin, wr_gray, rd_gray_at_wr, rd_bin_at_wr;
    logic [3:0] rd_bin, rd_gray, wr_gray_at_rd, level;
    logic       full, full_before, running, empty, empty_before;

    function automatic logic [3:0] to_gray(input logic [3:0] b);
        return b ^ (b >> 1);
    endfunction

    function automatic logic [3:0] to_binary(input logic [3:0] g);
        logic [3:0] b;
        b[3] = g[3];
        for (int i = 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction

    // write side
    sync2 #(.WIDTH(4)) rd_pointer_sync (.clk(wr_clk), .rst(wr_rst), .d(rd_gray), .q(rd_gray_at_wr));

    // a side that moves at most every second cycle takes its flag from the cycle before, which
    // keeps the pointer arithmetic out of the 1.75 GHz cycle; a stale flag only errs towards full
    assign rd_bin_at_wr = to_binary(rd_gray_at_wr);
    assign full = WRITE_PAIRED ? full_before : (wr_bin - rd_bin_at_wr) == 4'd8;

    always_ff @(posedge wr_clk or posedge wr_rst) begin
        if (wr_rst) full_before <= 1'b0;
        else        full_before <= (wr_bin - rd_bin_at_wr) == 4'd8;
    end

    always_ff @(posedge wr_clk or posedge wr_rst) begin
        if (wr_rst) begin
            wr_bin   <= '0;
            wr_gray  <= '0;
            overflow <= 1'b0;
            for (int i = 0; i < DEPTH; i++) store[i] <= '0;
        end else if (wr_en) begin
            if (full) begin
                overflow <= 1'b1;
            end else begin
                store[wr_bin[2:0]] <= wr_data;
                wr_bin  <= wr_bin + 4'd1;
                wr_gray <= to_gray(wr_bin + 4'd1);
            end
        end
    end

    // read side, idle until half full
    sync2 #(.WIDTH(4)) wr_pointer_sync (.clk(rd_clk), .rst(rd_rst), .d(wr_gray), .q(wr_gray_at_rd));

    assign level = to_binary(wr_gray_at_rd) - rd_bin;
    assign empty = READ_PAIRED ? empty_before : level == 4'd0;

    always_ff @(posedge rd_clk or posedge rd_rst) begin
        if (rd_rst) empty_before <= 1'b1;
        else        empty_before <= level == 4'd0;
    end

    always_ff @(posedge rd_clk or posedge rd_rst) begin
        if (rd_rst) begin
            rd_bin    <= '0;
            rd_gray   <= '0;
            running   <= 1'b0;
            rd_data   <= '0;
            rd_valid  <= 1'b0;
            underflow <= 1'b0;
        end else begin
            rd_valid <= 1'b0;
            if (!running) begin
                running <= level >= START;
            end else if (rd_en) begin
                if (empty) begin
                    underflow <= 1'b1;
                end else begin
                    rd_data  <= store[rd_bin[2:0]];
                    rd_valid <= 1'b1;
                    rd_bin   <= rd_bin + 4'd1;
                    rd_gray  <= to_gray(rd_bin + 4'd1);
                end
            end
        end
    end

endmodule
