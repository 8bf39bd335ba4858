module regs (
    input  logic        clk,
    input  logic        rst,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    output logic        train,
    output logic        mission,
    output logic        override,
    output logic        tx_prbs,
    output logic        count_clear,
    output logic        count_sync,

    input  logic [3:0]  state_code,
    input  logic        trained,
    input  logic        cal_fail,
    input  logic [3:0]  timeout_state,
    input  logic [3:0]  slip,
    input  logic        exchange,
    input  logic [3:0]  fifo_errors,

    input  logic [5:0]  vref,
    input  logic [1:0]  boost,
    input  logic [4:0]  tap,
    input  logic [5:0]  thr_de,
    input  logic [5:0]  thr_do,
    input  logic [5:0]  thr_ee,
    input  logic [5:0]  thr_eo,
    input  logic [6:0]  dly,
    input  logic        swap,
    input  logic [2:0]  trim,
    input  logic [1:0]  ffe,

    output logic [5:0]  set_vref,
    output logic [1:0]  set_boost,
    output logic [4:0]  set_tap,
    output logic [5:0]  set_thr_de,
    output logic [5:0]  set_thr_do,
    output logic [5:0]  set_thr_ee,
    output logic [5:0]  set_thr_eo,
    output logic [6:0]  set_dly,
    output logic        set_swap,
    output logic [2:0]  set_trim,
    output logic [1:0]  set_ffe,

    input  logic [31:0] error_count,
    input  logic [31:0] bit_count,

    output logic [6:0]  scan_dly,
    output logic [5:0]  scan_vref,
    output logic        scan_request,
    input  logic        scan_done,
    input  logic [14:0] scan_errors,
    input  logic [6:0]  scan_measured_dly,
    input  logic [5:0]  scan_measured_vref,

    input  logic [6:0]  eye_width,
    input  logic [6:0]  codes_per_ui,
    input  logic [3:0]  cal_failed,
    input  logic        cal_timed_out
);

    localparam logic [4:0] CTRL = 5'd0, STATUS = 5'd1, FIFO = 5'd2, CODE_VREF = 5'd3,
        CODE_BOOST = 5'd4, CODE_TAP = 5'd5, CODE_THR_DE = 5'd6, CODE_THR_DO = 5'd7,
        CODE_THR_EE = 5'd8, CODE_THR_EO = 5'd9, CODE_DLY = 5'd10, CODE_TRIM = 5'd11,
        CODE_FFE = 5'd12, ERR_LO = 5'd13, ERR_HI = 5'd14, BITS_LO = 5'd15, BITS_HI = 5'd16,
        SCAN_ADDR = 5'd17, SCAN_DATA = 5'd18, EYE = 5'd19, CAL = 5'd20;

    logic [3:0]  sticky;
    logic        scan_valid;
    logic [14:0] scan_result;
    logic        write_code, scan;
    logic [1:0]  unused_wdata;

    assign scan_request = scan && !scan_valid;
    assign write_code   = reg_we && override;
    assign unused_wdata = reg_wdata[15:14];

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            train       <= 1'b0;
            mission     <= 1'b0;
            override    <= 1'b0;
            scan        <= 1'b0;
            tx_prbs     <= 1'b0;
            count_clear <= 1'b0;
            count_sync  <= 1'b0;
            sticky      <= '0;
            scan_valid  <= 1'b0;
            scan_result <= '0;
            scan_dly    <= '0;
            scan_vref   <= '0;
            set_vref    <= 6'd32;
            set_boost   <= '0;
            set_tap     <= '0;
            set_thr_de  <= 6'd32;
            set_thr_do  <= 6'd32;
            set_thr_ee  <= 6'd32;
            set_thr_eo  <= 6'd32;
            set_dly     <= '0;
            set_swap    <= 1'b0;
            set_trim    <= 3'd4;
            set_ffe     <= '0;
        end else begin
            train       <= 1'b0;
            count_clear <= 1'b0;
            sticky      <= sticky | fifo_errors;

            // a result counts only for the point that SCAN_ADDR still holds
            if (scan_done && scan_measured_dly == scan_dly && scan_measured_vref == scan_vref) begin
                scan_valid  <= 1'b1;
                scan_result <= scan_errors;
            end

            // override starts from the codes in use, so nothing jumps
            if (reg_we && reg_addr == CTRL && reg_wdata[2] && !override) begin
                set_vref   <= vref;
                set_boost  <= boost;
                set_tap    <= tap;
                set_thr_de <= thr_de;
                set_thr_do <= thr_do;
                set_thr_ee <= thr_ee;
                set_thr_eo <= thr_eo;
                set_dly    <= dly;
                set_swap   <= swap;
                set_trim   <= trim;
                set_ffe    <= ffe;
            end

            if (reg_we) begin
                case (reg_addr)
                    CTRL: begin
                        train       <= reg_wdata[0];
                        mission     <= reg_wdata[1];
                        override    <= reg_wdata[2];
                        scan        <= reg_wdata[3];
                        tx_prbs     <= reg_wdata[4];
                        count_clear <= reg_wdata[5];
                        count_sync  <= reg_wdata[6];
                    end
                    FIFO:      sticky <= (sticky & ~reg_wdata[3:0]) | fifo_errors;
                    SCAN_ADDR: begin
                        scan_dly   <= reg_wdata[6:0];
                        scan_vref  <= reg_wdata[13:8];
                        scan_valid <= 1'b0;
                    end
                    SCAN_DATA: begin
                        scan_valid <= 1'b0;
                        scan_dly   <= scan_dly + 7'd1;
                        if (scan_dly == 7'd127) scan_vref <= scan_vref + 6'd1;
                    end
                    default: ;
                endcase
            end

            if (write_code) begin
                case (reg_addr)
                    CODE_VREF:   set_vref   <= reg_wdata[5:0];
                    CODE_BOOST:  set_boost  <= reg_wdata[1:0] == 2'd3 ? 2'd2 : reg_wdata[1:0];
                    CODE_TAP:    set_tap    <= reg_wdata[4:0];
                    CODE_THR_DE: set_thr_de <= reg_wdata[5:0];
                    CODE_THR_DO: set_thr_do <= reg_wdata[5:0];
                    CODE_THR_EE: set_thr_ee <= reg_wdata[5:0];
                    CODE_THR_EO: set_thr_eo <= reg_wdata[5:0];
                    CODE_DLY: begin
                        set_dly  <= reg_wdata[6:0];
                        set_swap <= reg_wdata[7];
                    end
                    CODE_TRIM:   set_trim   <= reg_wdata[2:0];
                    CODE_FFE:    set_ffe    <= reg_wdata[1:0];
                    default: ;
                endcase
            end
        end
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) reg_rdata <= '0;
        else case (reg_addr)
            CTRL:        reg_rdata <= {9'd0, count_sync, tx_prbs, 1'b0, scan, override, mission, 1'b0};
            STATUS:      reg_rdata <= {exchange, swap, slip, timeout_state, cal_fail, trained, state_code};
            FIFO:        reg_rdata <= {12'd0, sticky};
            CODE_VREF:   reg_rdata <= {10'd0, vref};
            CODE_BOOST:  reg_rdata <= {14'd0, boost};
            CODE_TAP:    reg_rdata <= {11'd0, tap};
            CODE_THR_DE: reg_rdata <= {10'd0, thr_de};
            CODE_THR_DO: reg_rdata <= {10'd0, thr_do};
            CODE_THR_EE: reg_rdata <= {10'd0, thr_ee};
            CODE_THR_EO: reg_rdata <= {10'd0, thr_eo};
            CODE_DLY:    reg_rdata <= {8'd0, swap, dly};
            CODE_TRIM:   reg_rdata <= {13'd0, trim};
            CODE_FFE:    reg_rdata <= {14'd0, ffe};
            ERR_LO:      reg_rdata <= error_count[15:0];
            ERR_HI:      reg_rdata <= error_count[31:16];
            BITS_LO:     reg_rdata <= bit_count[15:0];
            BITS_HI:     reg_rdata <= bit_count[31:16];
            SCAN_ADDR:   reg_rdata <= {2'd0, scan_vref, 1'b0, scan_dly};
            SCAN_DATA:   reg_rdata <= {scan_valid, scan_result};
            EYE:         reg_rdata <= {1'b0, codes_per_ui, 1'b0, eye_width};
            CAL:         reg_rdata <= {11'd0, cal_timed_out, cal_failed};
            default:     reg_rdata <= '0;
        endcase
    end

endmodule
