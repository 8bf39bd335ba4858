// locks its own PRBS7 reference to seven received bits, then predicts each bit as
// r(n-6) xor r(n-7) from the reference, so one wrong bit counts once; a burst of
// errors means a wrong lock and it locks again
module prbs7_checker;

  timeunit 1ps;
  timeprecision 1fs;

  localparam int WINDOW = 64;
  localparam int RELOCK = 16;

  bit [6:0] reference;
  bit expected;
  int filled;
  bit locked;
  longint unsigned bits;
  longint unsigned errors;
  bit [WINDOW-1:0] recent;

  initial restart();

  function automatic void restart();
    filled = 0;
    locked = 1'b0;
    bits = 0;
    errors = 0;
    recent = '0;
  endfunction

  function automatic void take(bit received);
    if (!locked) begin
      expected = received;
      reference = {reference[5:0], received};
      filled++;
      if (filled >= 7) begin
        locked = 1'b1;
        recent = '0;
      end
      return;
    end
    expected = reference[5] ^ reference[6];
    reference = {reference[5:0], expected};
    bits++;
    recent = {recent[WINDOW-2:0], received != expected};
    if (received != expected) errors++;
    if ($countones(recent) >= RELOCK) begin
      locked = 1'b0;
      filled = 0;
    end
  endfunction

endmodule
