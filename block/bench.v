`timescale 1ns / 1ps

// Four-phase environment on both sides of ocelx_pipe, with bounded waits and protocol checks
module bench;
  parameter TOKENS = 16;
  parameter LEFT_DELAY = 1.3;
  parameter RIGHT_DELAY = 4.1;
  parameter WAIT = 100;
  parameter RUN = 1000;

  reg rn, rin, aout, din;
  wire ain, rout, dout;
  integer left = 0, right = 0, violations = 0, timeouts = 0;
  reg right_done = 1'b0, token;

  ocelx_pipe dut (.rn(rn), .rin(rin), .ain(ain), .rout(rout), .aout(aout), .din(din), .dout(dout));

  initial $timeformat(-9, 3, " ns", 0);

  task report;
    begin
      $display("handshakes left=%0d right=%0d expected=%0d", left, right, TOKENS);
      if (left == TOKENS && right == TOKENS && violations == 0 && timeouts == 0)
        $display("PASS");
      else
        $display("FAIL");
      $finish;
    end
  endtask

  task expire(input [8*4-1:0] name, input level);
    begin
      $display("timeout waiting for %0s=%b at %t", name, level, $realtime);
      timeouts = timeouts + 1;
      report;
    end
  endtask

  // Bounded waits
  task wait_ain(input level);
    fork : ain_race
      wait (ain === level) disable ain_race;
      #WAIT expire("ain", level);
    join
  endtask

  task wait_rout(input level);
    fork : rout_race
      wait (rout === level) disable rout_race;
      #WAIT expire("rout", level);
    join
  endtask

  // Protocol order. While rin is still unknown in reset, ain may only fall to 0.
  always @(ain)
    if (rin === 1'bx ? ain !== 1'b0 : ain !== rin) begin
      $display("violation: ain=%b with rin=%b at %t", ain, rin, $realtime);
      violations = violations + 1;
    end

  always @(rout)
    if (rn === 1'b1 && rout !== !aout) begin
      $display("violation: rout=%b with aout=%b at %t", rout, aout, $realtime);
      violations = violations + 1;
    end

  // Each right handshake takes at least two RIGHT_DELAY, so TOKENS above RUN / (2 * RIGHT_DELAY)
  // can never finish and must end here.
  initial begin
    #RUN;
    $display("timeout: run not finished at %t", $realtime);
    timeouts = timeouts + 1;
    report;
  end

  // Reset from unknown cells with rn low first and rin and aout still unknown, then the left side
  initial begin
    #1 rn = 1'b0;
    #9;
    if (ain !== 1'b0 || rout !== 1'b0) begin
      $display("violation: ain=%b rout=%b in reset with rin=%b aout=%b", ain, rout, rin, aout);
      violations = violations + 1;
    end
    rin = 1'b0;
    aout = 1'b0;
    #10;
    if (ain !== 1'b0 || rout !== 1'b0) begin
      $display("violation: ain=%b rout=%b at the end of reset", ain, rout);
      violations = violations + 1;
    end
    rn = 1'b1;
    #5;

    // Data is valid before each request, and changes while the latch holds it
    repeat (TOKENS) begin
      token = left[0] ^ left[2];
      din = token;
      #LEFT_DELAY rin = 1'b1;
      wait_ain(1'b1);
      #LEFT_DELAY din = !token;
      #LEFT_DELAY;
      if (dout !== token) begin
        $display("violation: dout=%b while the latch holds %b at %t", dout, token, $realtime);
        violations = violations + 1;
      end
      rin = 1'b0;
      wait_ain(1'b0);
      left = left + 1;
      #LEFT_DELAY;
    end

    wait (right_done);

    // A token past the last one would show as rout rising here
    #WAIT;
    if (ain !== 1'b0 || rout !== 1'b0) begin
      $display("violation: ain=%b rout=%b after the last token", ain, rout);
      violations = violations + 1;
    end
    report;
  end

  // Right side
  initial begin
    wait (rn === 1'b1);
    repeat (TOKENS) begin
      wait_rout(1'b1);
      #RIGHT_DELAY aout = 1'b1;
      wait_rout(1'b0);
      #RIGHT_DELAY aout = 1'b0;
      right = right + 1;
    end
    right_done = 1'b1;
  end
endmodule
