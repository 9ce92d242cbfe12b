`timescale 1ns / 1ps

// Four-phase environment on both sides of ocelx_pipe and two requesters on its mutex, with
// bounded waits and protocol checks
module bench;
  parameter TOKENS = 16;
  parameter LEFT_DELAY = 1.3;
  parameter RIGHT_DELAY = 4.1;
  parameter GRANTS = 16;
  parameter DELAY1 = 1.7;
  parameter DELAY2 = 2.9;
  parameter WAIT = 100;
  parameter RUN = 1000;

  reg rn, rin, aout, din, r1, r2;
  wire ain, rout, dout, g1, g2;
  integer left = 0, right = 0, violations = 0, timeouts = 0;
  integer grants1 = 0, grants2 = 0, waits1 = 0, waits2 = 0;
  reg right_done = 1'b0, done1 = 1'b0, done2 = 1'b0, token;
  realtime rise1 = -1.0, rise2 = -1.0;

  ocelx_pipe dut (.rn(rn), .rin(rin), .ain(ain), .rout(rout), .aout(aout), .din(din), .dout(dout),
                  .r1(r1), .g1(g1), .r2(r2), .g2(g2));

  initial $timeformat(-9, 3, " ns", 0);

  task report;
    begin
      $display("handshakes left=%0d right=%0d expected=%0d", left, right, TOKENS);
      $display("grants g1=%0d g2=%0d expected=%0d", grants1, grants2, GRANTS);
      $display("waits behind the other grant r1=%0d r2=%0d", waits1, waits2);
      if (left == TOKENS && right == TOKENS && grants1 == GRANTS && grants2 == GRANTS
          && waits1 > 0 && waits2 > 0 && violations == 0 && timeouts == 0)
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

  task wait_g1(input level);
    fork : g1_race
      wait (g1 === level) disable g1_race;
      #WAIT expire("g1", level);
    join
  endtask

  task wait_g2(input level);
    fork : g2_race
      wait (g2 === level) disable g2_race;
      #WAIT expire("g2", level);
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

  always @(g1)
    if (r1 === 1'bx ? g1 !== 1'b0 : g1 !== r1) begin
      $display("violation: g1=%b with r1=%b at %t", g1, r1, $realtime);
      violations = violations + 1;
    end

  always @(g2)
    if (r2 === 1'bx ? g2 !== 1'b0 : g2 !== r2) begin
      $display("violation: g2=%b with r2=%b at %t", g2, r2, $realtime);
      violations = violations + 1;
    end

  // Mutual exclusion, where an unknown grant counts as high
  always @(g1 or g2)
    if (g1 !== 1'b0 && g2 !== 1'b0) begin
      $display("violation: g1=%b and g2=%b together at %t", g1, g2, $realtime);
      violations = violations + 1;
    end

  // Requests that rise at the same time give X in the mutex model. The bench counts such a pair
  // as a violation of its own, whatever the grants then do.
  always @(posedge r1) begin
    rise1 = $realtime;
    if (rise1 == rise2) begin
      $display("violation: r1 and r2 rose together at %t", $realtime);
      violations = violations + 1;
    end
  end

  always @(posedge r2) begin
    rise2 = $realtime;
    if (rise1 == rise2) begin
      $display("violation: r1 and r2 rose together at %t", $realtime);
      violations = violations + 1;
    end
  end

  // Each right handshake takes at least two RIGHT_DELAY and each grant two of its requester's
  // delays, so TOKENS above RUN / (2 * RIGHT_DELAY) or GRANTS above RUN / (2 * DELAY2) can never
  // finish and must end here.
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
    r1 = 1'b0;
    r2 = 1'b0;
    #10;
    if (ain !== 1'b0 || rout !== 1'b0) begin
      $display("violation: ain=%b rout=%b at the end of reset", ain, rout);
      violations = violations + 1;
    end
    if (g1 !== 1'b0 || g2 !== 1'b0) begin
      $display("violation: g1=%b g2=%b at the end of reset", g1, g2);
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

    wait (right_done && done1 && done2);

    // A token past the last one would show as rout rising here
    #WAIT;
    if (ain !== 1'b0 || rout !== 1'b0) begin
      $display("violation: ain=%b rout=%b after the last token", ain, rout);
      violations = violations + 1;
    end
    if (g1 !== 1'b0 || g2 !== 1'b0) begin
      $display("violation: g1=%b g2=%b after the last grant", g1, g2);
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

  // Requesters on the mutex, each with its own delay. A request that rises while the other grant
  // is high must wait for it, and both must do so at least once.
  initial begin
    wait (rn === 1'b1);
    repeat (GRANTS) begin
      #DELAY1 r1 = 1'b1;
      if (g2 === 1'b1)
        waits1 = waits1 + 1;
      wait_g1(1'b1);
      #DELAY1 r1 = 1'b0;
      wait_g1(1'b0);
      grants1 = grants1 + 1;
    end
    done1 = 1'b1;
  end

  initial begin
    wait (rn === 1'b1);
    repeat (GRANTS) begin
      #DELAY2 r2 = 1'b1;
      if (g1 === 1'b1)
        waits2 = waits2 + 1;
      wait_g2(1'b1);
      #DELAY2 r2 = 1'b0;
      wait_g2(1'b0);
      grants2 = grants2 + 1;
    end
    done2 = 1'b1;
  end
endmodule
