module prbs7 (
    input  logic        clk,
    input  logic        rst,

    input  logic        generate_en,
    output logic [15:0] pattern,

    input  logic [15:0] word,
    input  logic        word_valid,
    output logic [15:0] sync_errors,
    output logic [15:0] split_errors,
    output logic [15:0] reference_errors,
    output logic [15:0] expected,

    input  logic        count_clear,
    input  logic        count_sync,
    output logic [31:0] error_count,
    output logic [31:0] bit_count
);

    localparam int LOSS = 5;

    logic [6:0]  generator_state;
    logic [6:0]  received_history;
    logic [6:0]  first_history, second_history;
    logic [14:0] first_phase, second_phase;
    logic [6:0]  reference_state;
    logic [15:0] generated, reference;
    logic [22:0] received;
    logic [15:0] counted;
    logic [4:0]  counted_ones, reference_ones;

    function automatic logic [15:0] next_word(input logic [6:0] history);
        logic [22:0] v;
        v = {16'd0, history};
        for (int n = 7; n < 23; n++) v[n] = v[n-6] ^ v[n-7];
        return v[22:7];
    endfunction

    function automatic logic [4:0] ones(input logic [15:0] v);
        logic [4:0] total;
        total = '0;
        for (int i = 0; i < 16; i++) total = total + {4'd0, v[i]};
        return total;
    endfunction

    // generator
    assign generated = next_word(generator_state);
    assign pattern   = generated;

    always_ff @(posedge clk or posedge rst) begin
        if (rst)              generator_state <= 7'h7f;
        else if (generate_en) generator_state <= generated[15:9];
    end

    // self-synchronous check r(n) ^ r(n-6) ^ r(n-7)
    assign received = {word, received_history};
    always_comb begin
        for (int n = 0; n < 16; n++)
            sync_errors[n] = received[n+7] ^ received[n+1] ^ received[n];
    end

    // the same check on each half of the interleave, which is itself a PRBS7, so that one
    // slicer's errors never show in the other's count
    always_comb begin
        first_phase  = {word[14], word[12], word[10], word[8], word[6], word[4], word[2], word[0], first_history};
        second_phase = {word[15], word[13], word[11], word[9], word[7], word[5], word[3], word[1], second_history};
        for (int n = 0; n < 8; n++) begin
            split_errors[2*n]   = first_phase[n+7] ^ first_phase[n+1] ^ first_phase[n];
            split_errors[2*n+1] = second_phase[n+7] ^ second_phase[n+1] ^ second_phase[n];
        end
    end

    // reference check, reseeded from the line when a word shows loss of lock
    assign reference        = next_word(reference_state);
    assign expected         = reference;
    assign reference_errors = word ^ expected;
    assign reference_ones   = ones(reference_errors);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            received_history <= '0;
            first_history    <= '0;
            second_history   <= '0;
            reference_state  <= 7'h7f;
        end else if (word_valid) begin
            received_history <= word[15:9];
            first_history    <= first_phase[14:8];
            second_history   <= second_phase[14:8];
            reference_state  <= reference_ones >= 5'(LOSS) ? word[15:9] : reference[15:9];
        end
    end

    // saturating counters
    assign counted      = count_sync ? sync_errors : reference_errors;
    assign counted_ones = ones(counted);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            error_count <= '0;
            bit_count   <= '0;
        end else if (count_clear) begin
            error_count <= '0;
            bit_count   <= '0;
        end else if (word_valid) begin
            if (error_count <= 32'hffff_ffff - 32'd16) error_count <= error_count + {27'd0, counted_ones};
            else                                       error_count <= 32'hffff_ffff;
            if (bit_count <= 32'hffff_ffff - 32'd16)   bit_count <= bit_count + 32'd16;
            else                                       bit_count <= 32'hffff_ffff;
        end
    end

endmodule
