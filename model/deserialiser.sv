// rx_div and two deser4: clk_e edges count from the first one 15 ps or more after rx_rst falls;
// words load at edges 5, 9, 13 with the decisions of edges n-5 .. n-2, and rck rises at 3, 7, 11
module deserialiser
  import model_pkg::*;
(
  input  logic       clk_e,
  input  logic       clk_o,
  input  logic       rx_rst,
  input  logic       d_e,
  input  logic       err_e,
  input  logic       d_o,
  input  logic       err_o,
  output logic [3:0] rxe,
  output logic [3:0] rxo,
  output logic       erre,
  output logic       erro,
  output logic       rck
);

  timeunit 1ps;
  timeprecision 1fs;

  localparam real CLOCK_TO_OUTPUT = 15.0;

  int count;
  int odd_index;
  real released;
  real last_rise;
  bit even_data [8], even_error [8], odd_data [8], odd_error [8];

  initial begin
    {rxe, rxo, erre, erro} = '0;
    rck = 1'b1;
    count = 0;
    odd_index = 0;
    released = 0.0;
    last_rise = -1.0;
  end

  always @(rx_rst)
    if (rx_rst) begin
      count = 0;
      rck <= #(CLOCK_TO_OUTPUT) 1'b1;
    end else released = $realtime;

  always @(posedge clk_e)
    if (!rx_rst && (count > 0 || $realtime - released >= 15.0)) begin
      count++;
      if (count % 4 == 1) rck <= #(CLOCK_TO_OUTPUT) 1'b0;
      if (count % 4 == 3) begin
        // rck keeps four strobe periods while the strobe runs, whatever its jitter
        assert (count == 3 || absolute($realtime - last_rise - 8 * UI) < 0.5 * UI)
          else $error("deserialiser: rck period %f ps", $realtime - last_rise);
        last_rise = $realtime;
        rck <= #(CLOCK_TO_OUTPUT) 1'b1;
      end
      if (count % 4 == 1 && count >= 5) begin
        logic [3:0] even_word, odd_word;
        for (int i = 0; i < 4; i++) begin
          even_word[i] = even_data[(count - 5 + i) % 8];
          odd_word[i] = odd_data[(count - 5 + i) % 8];
        end
        // one delayed assignment a word: delayed to rxe[i] inside the loop, Verilator 5.046
        // lost all but the last bit
        rxe <= #(CLOCK_TO_OUTPUT) even_word;
        rxo <= #(CLOCK_TO_OUTPUT) odd_word;
        erre <= #(CLOCK_TO_OUTPUT) even_error[(count - 2) % 8];
        erro <= #(CLOCK_TO_OUTPUT) odd_error[(count - 2) % 8];
      end
    end

  assert property (@(posedge clk_e) disable iff (rx_rst) !$isunknown({d_e, err_e, d_o, err_o}))
    else $error("deserialiser: a decision is unknown");

  // each phase's decision is captured mid-bit, on its own clock's falling edge
  always @(negedge clk_e)
    if (count > 0) begin
      even_data[count % 8] = d_e;
      even_error[count % 8] = err_e;
    end

  always @(posedge clk_o) odd_index = count;

  always @(negedge clk_o)
    if (odd_index > 0) begin
      odd_data[odd_index % 8] = d_o;
      odd_error[odd_index % 8] = err_o;
    end

endmodule
