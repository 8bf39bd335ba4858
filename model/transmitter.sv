// ser8, the post tap and tx_drv: a word taken on tck leaves bit by bit on the 14 GHz grid,
// and the driver's source level is VDDQ ((1 - f) b(n) + f (1 - b(n-1))) with f the post slices'
// share
module transmitter
  import model_pkg::*;
(
  input  logic [7:0] txd,
  input  logic       ser_rst,
  input  logic       tx_en,
  input  logic       oe,
  input  logic [1:0] ffe,
  output logic       tck,
  output real        drive
);

  timeunit 1ps;
  timeprecision 1fs;

  // ck3p5 rises at UI + 4 k UI; ck_div's tck follows each of its edges by TCK_DELAY. txd may change
  // from the tck rise to TXD_AFTER after it: the datasheet's window opens 25 ps after the rise, which
  // the logic's flip-flops' clock-to-output gives and the RTL's zero-delay launch stands for
  localparam real CK3P5_PHASE = UI;
  localparam real TCK_DELAY = 70.0;
  localparam real TXD_AFTER = 300.0;

  // post slices' share at each code, [0] at 0 C and [1] at 110 C
  real vddq, post [2][4];
  int latency;
  real last_tck_rise;
  bit running;
  bit slot_bit [64];
  longint slot_index [64];
  bit previous;

  initial begin
    vddq = figure("vddq");
    for (int hot = 0; hot < 2; hot++) begin
      post[hot][0] = 0.0;
      for (int code = 1; code < 4; code++)
        post[hot][code] = ((hot != 0) ? figure_hot($sformatf("ffe_step%0d_pct", code)) : figure($sformatf("ffe_step%0d_pct", code))) / 100.0;
      assert (post[hot][1] > 0.0 && post[hot][1] < post[hot][2] && post[hot][2] < post[hot][3] && post[hot][3] < 0.35)
        else $fatal(1, "transmitter: post-tap steps %f %f %f", post[hot][1], post[hot][2], post[hot][3]);
    end
    latency = int'(figure("tx_latency_ui"));
    assert (latency >= 2 && latency < 48) else $fatal(1, "transmitter: latency %0d UI", latency);
    foreach (slot_index[i]) slot_index[i] = -1;
    drive = vddq;
    tck = 1'b0;
    last_tck_rise = -1.0e9;
    running = 1'b0;
    previous = 1'b0;
  end

  // the model's tck: held low while ser_rst is high (ck_div's is no word clock then, docs/model.md),
  // then toggling on every ck3p5 edge, the first of which raises it
  initial begin
    longint k;
    forever begin
      wait (!ser_rst);
      k = longint'($ceil(($realtime + 15.0 - CK3P5_PHASE) / (4 * UI)));
      running = 1'b1;
      while (!ser_rst) begin
        #(CK3P5_PHASE + 4 * UI * k + TCK_DELAY - $realtime);
        if (ser_rst) break;
        tck = ~tck;
        if (tck) take_word();
        k++;
      end
      running = 1'b0;
      tck = 1'b0;
    end
  end

  task automatic take_word();
    longint first;
    assert (last_tck_rise < 0.0 || absolute($realtime - last_tck_rise - 8 * UI) < 0.01)
      else $error("transmitter: tck period %f ps", $realtime - last_tck_rise);
    last_tck_rise = $realtime;
    first = longint'($floor(($realtime - TCK_DELAY) / UI + 0.5)) + longint'(latency);
    // ser8 takes the word within the txd window: its first half is selected from about 5 UI after
    // the rise, its second half waits in latches that close on the next rise
    fork
      begin
        #(2 * UI);
        for (longint i = 0; i < 8; i++) begin
          slot_bit[6'((first + i) % 64)] = txd[3'(i)];
          slot_index[6'((first + i) % 64)] = first + i;
        end
      end
    join_none
  endtask

  // txd may change only from the tck rise to TXD_AFTER after it
  always @(txd) if (running && last_tck_rise > 0.0) begin
    automatic real phase = $realtime - last_tck_rise;
    while (phase >= 8 * UI) phase -= 8 * UI;
    assert (phase <= TXD_AFTER)
      else $error("transmitter: txd changed %f ps after tck", phase);
  end

  // the driver, one slot a UI on the absolute grid so that no rounding accumulates
  initial begin
    automatic longint k = 1;
    forever begin
      bit b;
      real f;
      #(k * UI - $realtime);
      b = (slot_index[6'(k % 64)] == k) ? slot_bit[6'(k % 64)] : previous;
      f = ramp(post[0][ffe], post[1][ffe]);
      drive = (tx_en && oe) ? vddq * ((1.0 - f) * b + f * (1.0 - previous)) : vddq;
      previous = b;
      k++;
    end
  end

  assert property (@(posedge tck) disable iff (ser_rst) tx_en |-> !$isunknown(txd))
    else $error("transmitter: txd unknown at tck");

  always @(ffe) assert (!$isunknown(ffe)) else $error("transmitter: ffe unknown");

endmodule
