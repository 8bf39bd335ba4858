`timescale 1ps/1ps

module reset_tb;

    localparam int WCLK_HALF = 571;
    localparam int AFE_HALF  = 286;

    logic        wclk = 1'b0, tck = 1'b0, rck = 1'b0;
    logic        rst = 1'b1;
    logic [15:0] wdata = '0;
    logic        wr_en = 1'b0, rd_en = 1'b0, gap_gnt = 1'b0, reg_we = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [3:0]  rxe = '0, rxo = '0;
    logic        erre = 1'b0, erro = 1'b0;

    logic [15:0] rdata, reg_rdata;
    logic        rd_valid, gap_req, cal_en, swap, ser_rst, rx_rst, tx_en, oe, rx_en, odt_en;
    logic [1:0]  far_mode, boost, ffe;
    logic [7:0]  txd;
    logic [5:0]  vref, thr_de, thr_do, thr_ee, thr_eo;
    logic [4:0]  tap;
    logic [6:0]  dly;
    logic [2:0]  trim;

    core dut (.*);

    always #WCLK_HALF wclk = ~wclk;
    always #AFE_HALF tck = ~tck;
    initial begin
        #137;
        forever #AFE_HALF rck = ~rck;
    end

    initial begin
        repeat (8) @(posedge wclk);
        @(negedge wclk) rst = 1'b0;
        repeat (100) @(posedge wclk);
        @(negedge wclk);
        $display("output rdata = %b", rdata);
        $display("output rd_valid = %b", rd_valid);
        $display("output gap_req = %b", gap_req);
        $display("output far_mode = %b", far_mode);
        $display("output reg_rdata = %b", reg_rdata);
        $display("output txd = %b", txd);
        $display("output vref = %b", vref);
        $display("output boost = %b", boost);
        $display("output cal_en = %b", cal_en);
        $display("output tap = %b", tap);
        $display("output thr_de = %b", thr_de);
        $display("output thr_do = %b", thr_do);
        $display("output thr_ee = %b", thr_ee);
        $display("output thr_eo = %b", thr_eo);
        $display("output dly = %b", dly);
        $display("output swap = %b", swap);
        $display("output trim = %b", trim);
        $display("output ffe = %b", ffe);
        $display("output ser_rst = %b", ser_rst);
        $display("output rx_rst = %b", rx_rst);
        $display("output tx_en = %b", tx_en);
        $display("output oe = %b", oe);
        $display("output rx_en = %b", rx_en);
        $display("output odt_en = %b", odt_en);
        $display("reset bench done");
        $finish;
    end

endmodule
