"""Verilog writer on a small Liberty case."""

import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ocelx import libertyfile, verilog
from ocelx.libertyfile import LibertyError

CASE = Path(__file__).parent / "cases" / "verilog" / "cells.lib"

BENCH = """`timescale 1ns / 1ps
module bench;
  reg A, B, RN;
  wire Q, QR, Y;
  ocx_c2_x1 c2 (.A(A), .B(B), .Q(Q));
  ocx_c2r_x1 c2r (.A(A), .B(B), .RN(RN), .Q(QR));
  ocx_buf_x2 buffer (.A(A), .Y(Y));

  task step(input a, input b, input rn, input q, input qr);
    begin
      A = a; B = b; RN = rn;
      #5;
      if (Q !== q || QR !== qr) $display("FAIL A=%b B=%b RN=%b Q=%b QR=%b", A, B, RN, Q, QR);
      if (Y !== a) $display("FAIL A=%b Y=%b", A, Y);
    end
  endtask

  initial begin
    #1;
    step(0, 0, 0, 0, 0);
    step(0, 0, 1, 0, 0);
    step(1, 0, 1, 0, 0);
    step(1, 1, 1, 1, 1);
    step(0, 1, 1, 1, 1);
    step(1, 0, 1, 1, 1);
    step(0, 0, 1, 0, 0);
    step(0, 1, 1, 0, 0);
    step(1, 1, 1, 1, 1);
    step(1, 0, 0, 1, 0);
    step(1, 1, 0, 1, 0);
    step(1, 1, 1, 1, 1);
    step(0, 0, 0, 0, 0);
    $display("DONE");
  end
endmodule
"""

# The input-split and the clock-gated C-element, and the latch that the second makes with A and B tied
STORING_BENCH = """`timescale 1ns / 1ps
module bench;
  reg A, BN, BP, B, E, D;
  wire QT, QG, L;
  ocx_c2t_x1 c2t (.A(A), .BN(BN), .BP(BP), .Q(QT));
  ocx_gc2_x1 gc2 (.A(A), .B(B), .E(E), .Q(QG));
  ocx_gc2_x1 latch (.A(D), .B(D), .E(E), .Q(L));

  task split(input a, input bn, input bp, input q);
    begin
      A = a; BN = bn; BP = bp;
      #5;
      if (QT !== q) $display("FAIL A=%b BN=%b BP=%b QT=%b", A, BN, BP, QT);
    end
  endtask

  task gated(input a, input b, input e, input q);
    begin
      A = a; B = b; E = e;
      #5;
      if (QG !== q) $display("FAIL A=%b B=%b E=%b QG=%b", A, B, E, QG);
    end
  endtask

  task latched(input d, input e, input l);
    begin
      D = d; E = e;
      #5;
      if (L !== l) $display("FAIL D=%b E=%b L=%b", D, E, L);
    end
  endtask

  initial begin
    #1;
    split(0, 0, 0, 0);
    split(0, 1, 0, 0);
    split(1, 1, 0, 1);
    split(1, 0, 0, 1);
    split(1, 0, 1, 1);
    split(0, 0, 1, 1);
    split(0, 1, 1, 1);
    split(0, 1, 0, 0);
    split(1, 0, 0, 0);
    split(1, 0, 1, 0);
    split(0, 0, 1, 0);
    split(1, 1, 1, 1);
    split(0, 0, 0, 0);
    gated(0, 0, 1, 0);
    gated(1, 0, 1, 0);
    gated(1, 1, 1, 1);
    gated(0, 1, 1, 1);
    gated(0, 0, 1, 0);
    gated(0, 0, 0, 0);
    gated(1, 1, 0, 0);
    gated(1, 1, 1, 1);
    gated(1, 1, 0, 1);
    gated(0, 0, 0, 1);
    gated(0, 1, 0, 1);
    gated(0, 1, 1, 1);
    gated(0, 0, 1, 0);
    latched(1, 1, 1);
    latched(0, 1, 0);
    latched(1, 1, 1);
    latched(1, 0, 1);
    latched(0, 0, 1);
    latched(0, 1, 0);
    latched(1, 0, 0);
    latched(1, 1, 1);
    $display("DONE");
  end
endmodule
"""


UNKNOWN_BENCH = """`timescale 1ns / 1ps
module bench;
  reg A, B, RN;
  wire Q, QR;
  ocx_c2_x1 c2 (.A(A), .B(B), .Q(Q));
  ocx_c2r_x1 c2r (.A(A), .B(B), .RN(RN), .Q(QR));

  task check(input q, input qr, input [8*32-1:0] name);
    begin
      #5;
      if (Q === q && QR === qr) $display("PASS %0s", name);
      else $display("FAIL %0s Q=%b QR=%b", name, Q, QR);
    end
  endtask

  initial begin
    c2.notifier = 1'b0;
    c2r.notifier = 1'b0;
    A = 1'b0; B = 1'b1; RN = 1'b1;
    check(1'bx, 1'bx, "power-up");
    RN = 1'b0;
    check(1'bx, 1'b0, "reset from X");
    A = 1'b1; RN = 1'b1;
    check(1'b1, 1'b1, "rise");
    A = 1'bx;
    check(1'b1, 1'b1, "X input after 1");
    A = 1'b0; B = 1'b0;
    check(1'b0, 1'b0, "fall");
    A = 1'bx; B = 1'b1;
    check(1'bx, 1'bx, "X input after 0");
    A = 1'b0; B = 1'b0; RN = 1'bx;
    check(1'b0, 1'b0, "X reset with both inputs 0");
    A = 1'b1; B = 1'b1; RN = 1'b1;
    check(1'b1, 1'b1, "rise again");
    RN = 1'bx;
    check(1'b1, 1'bx, "X reset after 1");
    A = 1'b0;
    check(1'b1, 1'bx, "one input falls in X reset");
    RN = 1'b1;
    check(1'b1, 1'bx, "release holds X");
    A = 1'b0; B = 1'b0;
    check(1'b0, 1'b0, "fall clears X");
    A = 1'b1; B = 1'b1;
    check(1'b1, 1'b1, "rise before the notifier");
    c2.notifier = ~c2.notifier;
    c2r.notifier = ~c2r.notifier;
    check(1'bx, 1'bx, "notifier");
    $display("DONE");
  end
endmodule
"""

STORING_UNKNOWN_BENCH = """`timescale 1ns / 1ps
module bench;
  reg A, BN, BP, B, E, D;
  wire QT, QG, L;
  ocx_c2t_x1 c2t (.A(A), .BN(BN), .BP(BP), .Q(QT));
  ocx_gc2_x1 gc2 (.A(A), .B(B), .E(E), .Q(QG));
  ocx_gc2_x1 latch (.A(D), .B(D), .E(E), .Q(L));

  task check(input qt, input qg, input l, input [8*40-1:0] name);
    begin
      #5;
      if (QT === qt && QG === qg && L === l) $display("PASS %0s", name);
      else $display("FAIL %0s QT=%b QG=%b L=%b", name, QT, QG, L);
    end
  endtask

  initial begin
    c2t.notifier = 1'b0;
    gc2.notifier = 1'b0;
    latch.notifier = 1'b0;
    A = 1'b1; BN = 1'b0; BP = 1'b0; B = 1'b0; E = 1'b0; D = 1'b1;
    check(1'bx, 1'bx, 1'bx, "power-up");
    BN = 1'b1; B = 1'b1; E = 1'b1;
    check(1'b1, 1'b1, 1'b1, "set");
    BN = 1'bx; B = 1'bx; D = 1'bx; E = 1'b0;
    check(1'b1, 1'b1, 1'b1, "X data after 1, enable low");
    A = 1'b0; B = 1'b0; D = 1'b0; BP = 1'bx;
    check(1'bx, 1'b1, 1'b1, "X reset input after 1");
    BP = 1'b0; E = 1'bx;
    check(1'b0, 1'bx, 1'bx, "X enable with both inputs at 0 after 1");
    E = 1'b0;
    check(1'b0, 1'bx, 1'bx, "enable low holds X");
    E = 1'b1;
    check(1'b0, 1'b0, 1'b0, "write clears X");
    E = 1'bx; BN = 1'b1;
    check(1'b0, 1'b0, 1'b0, "X enable writing the held level");
    E = 1'b0; A = 1'bx; B = 1'b1; D = 1'bx;
    check(1'bx, 1'b0, 1'b0, "X input, enable low");
    E = 1'b1;
    check(1'bx, 1'bx, 1'bx, "X input, enable high");
    A = 1'b1; BN = 1'b1; BP = 1'b1; B = 1'b1; D = 1'b1;
    check(1'b1, 1'b1, 1'b1, "rise before the notifier");
    A = 1'bx;
    check(1'b1, 1'b1, 1'b1, "X input after 1 with the others set");
    A = 1'b1;
    c2t.notifier = ~c2t.notifier;
    gc2.notifier = ~gc2.notifier;
    latch.notifier = ~latch.notifier;
    check(1'bx, 1'bx, 1'bx, "notifier");
    $display("DONE");
  end
endmodule
"""

# The mutex grants the first request, passes the grant when the holder's request falls, and gives X
# on both grants for a tie, whether the requests rise in one process or in two
MUTEX_BENCH = """`timescale 1ns / 1ps
module bench;
  reg R1, R2, tie;
  wire G1, G2;
  ocx_mutex_x1 mutex (.R1(R1), .R2(R2), .G1(G1), .G2(G2));

  task step(input r1, input r2, input g1, input g2, input [8*40-1:0] name);
    begin
      R1 = r1; R2 = r2;
      #5;
      if (G1 === g1 && G2 === g2) $display("PASS %0s", name);
      else $display("FAIL %0s G1=%b G2=%b", name, G1, G2);
    end
  endtask

  // Both grants are never high together, and neither rises during a tie
  always @(G1 or G2) begin
    if (G1 === 1'b1 && G2 === 1'b1) $display("FAIL both grants at %t", $realtime);
    if (tie && (G1 === 1'b1 || G2 === 1'b1)) $display("FAIL a grant during a tie at %t", $realtime);
  end

  initial begin
    tie = 1'b0;
    step(0, 0, 0, 0, "idle");
    step(1, 0, 1, 0, "R1 granted");
    step(1, 1, 1, 0, "R2 waits");
    step(0, 1, 0, 1, "passed to R2");
    step(1, 1, 0, 1, "R1 waits");
    step(1, 0, 1, 0, "passed to R1");
    step(0, 0, 0, 0, "R1 released");
    step(0, 1, 0, 1, "R2 granted");
    step(0, 0, 0, 0, "R2 released");

    // Delays of the first grant and of a grant that passes
    R1 = 1;
    #1.505 if (G1 !== 1'b0) $display("FAIL G1 before its delay");
    #0.01 if (G1 !== 1'b1) $display("FAIL G1 after its delay");
    #5 R2 = 1;
    #5 R1 = 0;
    #1.575 if (G2 !== 1'b0) $display("FAIL G2 before its delay");
    #0.01 if (G2 !== 1'b1) $display("FAIL G2 after its delay");
    #5 R2 = 0;
    #5;

    // A tie in one process, then one in two
    tie = 1'b1;
    step(1, 1, 1'bx, 1'bx, "tie");
    tie = 1'b0;
    step(0, 1, 0, 1, "tie resolved by R1 falling");
    step(0, 0, 0, 0, "released after a tie");
    tie = 1'b1;
    fork
      R1 = 1;
      #0 R2 = 1;
    join
    #5 if (G1 === 1'bx && G2 === 1'bx) $display("PASS tie from two processes");
    else $display("FAIL tie from two processes G1=%b G2=%b", G1, G2);
    tie = 1'b0;
    step(1, 0, 1, 0, "tie resolved by R2 falling");
    step(0, 0, 0, 0, "idle again");
    step(0, 1, 0, 1, "R2 granted after a tie");
    step(1, 1, 0, 1, "R1 waits after a tie");
    step(1, 0, 1, 0, "passed to R1 after a tie");
    step(0, 0, 0, 0, "idle at the end");
    $display("DONE");
  end
endmodule
"""


# The latch controller takes a token, passes it on, holds one with its input side reset, opens its
# latch and refills when a full stage drains, and empties on RN
CONTROLLER_BENCH = """`timescale 1ns / 1ps
module bench;
  reg Rin, Aout, RN;
  wire Ain, Rout, En;
  integer opened = 0;
  ocx_hsctl_x1 control (.Rin(Rin), .Aout(Aout), .RN(RN), .Ain(Ain), .Rout(Rout), .En(En));

  always @(posedge En) opened = opened + 1;

  task step(input rin, input aout, input rn, input ain, input rout, input [8*40-1:0] name);
    begin
      Rin = rin; Aout = aout; RN = rn;
      #10;
      if (Ain === ain && Rout === rout && En === !(ain | rout)) $display("PASS %0s", name);
      else $display("FAIL %0s Ain=%b Rout=%b En=%b", name, Ain, Rout, En);
    end
  endtask

  initial begin
    #1;
    if (Ain === 1'bx && Rout === 1'bx && En === 1'bx) $display("PASS unknown before reset");
    else $display("FAIL unknown before reset Ain=%b Rout=%b En=%b", Ain, Rout, En);
    step(0, 0, 0, 0, 0, "reset");
    step(0, 0, 1, 0, 0, "empty");
    step(1, 0, 1, 1, 1, "taken and passed on");
    step(1, 1, 1, 1, 1, "acknowledged out, held by Rin");
    step(0, 1, 1, 0, 0, "both sides reset");
    step(1, 1, 1, 1, 0, "taken, waits for Aout");
    step(1, 0, 1, 1, 1, "passed on");
    step(0, 0, 1, 0, 1, "held with the input side reset");
    step(1, 0, 1, 0, 1, "next token waits");
    opened = 0;
    step(1, 1, 1, 1, 0, "drained and refilled");
    if (opened == 1) $display("PASS latch opened once between the tokens");
    else $display("FAIL latch opened %0d times between the tokens", opened);
    step(0, 1, 1, 1, 0, "waits for Aout to fall");
    step(0, 0, 1, 0, 1, "passed on and released");
    step(1, 0, 0, 0, 0, "cleared while waiting");
    step(1, 0, 1, 1, 1, "taken on release");

    // Delay of Ain from Rin, the middle entry of its table
    step(0, 1, 1, 0, 0, "reset for the delay");
    Aout = 0;
    #10 Rin = 1;
    #1.105 if (Ain !== 1'b0) $display("FAIL Ain before its delay");
    #0.01 if (Ain !== 1'b1) $display("FAIL Ain after its delay");
    $display("DONE");
  end
endmodule
"""


def written(tmp_path, replacements=()):
    text = CASE.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "cells.lib"
    path.write_text(text)
    return verilog.verilog(path)


def test_models_and_middle_entries(tmp_path):
    lines = [line.strip() for line in written(tmp_path).splitlines()]
    assert lines[0].startswith("// Generated by ocelx/verilog.py") and "do not edit" in lines[0]
    for line in [
        "not (Y, A);",
        "(A => Y) = (0.23, 0.27);",
        "buf (Y, A);",
        "(A => Y) = (0.81, 0.86);",
        "assign HI = 1'b1;",
        "assign LO = 1'b0;",
        "(A => Q) = (0.52, 0.43);",
        "(B => Q) = (0.62, 0.47);",
        "reg state, notifier;",
        "always @(A or B)",
        "state = A & B | state & (A | B);",
        "always @(A or B or RN)",
        "state = RN & (A & B | state & (A | B));",
        "always @(notifier)",
        "state = 1'bx;",
        "(negedge RN => (Q : 1'b0)) = 0.41;",
        "if (A == 1'b1 && B == 1'b1) (posedge RN => (Q : 1'b1)) = 0.57;",
        "$recrem(posedge RN, negedge A, 0.35, 0.15, notifier);",
        "$recrem(posedge RN, negedge B, 0.36, 0.16, notifier);",
        "$width(negedge RN, 0.9, 0, notifier);",
        "always @(A or BN or BP)",
        "state = A & BN | state & (A | BP);",
        "(A => Q) = (1.12, 1.13);",
        "if (A == 1'b1) (posedge BN => (Q : 1'b1)) = 1.14;",
        "if (A == 1'b0) (negedge BP => (Q : 1'b0)) = 1.15;",
        "always @(A or B or E)",
        "state = E & A & B | state & (~E | A | B);",
        "(A => Q) = (1.21, 1.22);",
        "(B => Q) = (1.23, 1.24);",
        "if (A == 1'b1 && B == 1'b1) (posedge E => (Q : 1'b1)) = 1.25;",
        "if (A == 1'b0 && B == 1'b0) (posedge E => (Q : 1'b0)) = 1.26;",
        "$setuphold(negedge E, posedge A, 1.31, 1.33, notifier);",
        "$setuphold(negedge E, negedge A, 1.32, 1.34, notifier);",
        "$setuphold(negedge E, posedge B, 1.35, 1.37, notifier);",
        "$setuphold(negedge E, negedge B, 1.36, 1.38, notifier);",
        "$width(posedge E, 1.39, 0, notifier);",
        "always @(R1 or R2) begin",
        "if (R1 === 1'b1 && R2 === 1'b1 && rise1 == rise2) begin",
        "buf (G1, state1);",
        "buf (G2, state2);",
        "(R1 => G1) = (1.51, 1.52);",
        "if (R1 == 1'b1) (negedge R2 => (G1 : 1'b1)) = 1.57;",
        "(R2 => G2) = (1.54, 1.55);",
        "if (R2 == 1'b1) (negedge R1 => (G2 : 1'b1)) = 1.58;",
    ]:
        assert line in lines
    assert "module ocx_tap ();" in lines
    assert not any(line.startswith("initial") for line in lines)
    assert lines.count("always @(notifier)") == 4


def test_setup_or_hold_alone(tmp_path):
    lines = [line.strip() for line in written(tmp_path, [
        ('"E";\n        timing_type : hold_falling;\n        rise_constraint',
         '"E";\n        timing_type : hold_rising;\n        rise_constraint'),
        ('"E";\n        timing_type : setup_falling;\n        rise_constraint (constraint_3x3) {\n'
         '          index_1 ("0.1, 0.4, 1.6");\n          index_2 ("0.1, 0.4, 1.6");\n'
         '          values ("1.24, 1.25, 1.26", "1.34, 1.35, 1.36"',
         '"E";\n        timing_type : setup_rising;\n        rise_constraint (constraint_3x3) {\n'
         '          index_1 ("0.1, 0.4, 1.6");\n          index_2 ("0.1, 0.4, 1.6");\n'
         '          values ("1.24, 1.25, 1.26", "1.34, 1.35, 1.36"'),
    ]).splitlines()]
    assert "$hold(posedge E, posedge A, 1.33, notifier);" in lines
    assert "$hold(posedge E, negedge A, 1.34, notifier);" in lines
    assert "$setuphold(negedge E, posedge A, 1.31, 1.33, notifier);" not in lines
    assert "$setup(posedge B, posedge E, 1.35, notifier);" in lines
    assert "$setup(negedge B, posedge E, 1.36, notifier);" in lines
    assert "$setuphold(negedge E, posedge B, 1.35, 1.37, notifier);" not in lines
    assert "$hold(negedge E, posedge B, 1.37, notifier);" in lines


def test_recovery_alone(tmp_path):
    lines = [line.strip() for line in written(tmp_path, [
        ('A";\n        timing_type : removal_falling', 'A";\n        timing_type : recovery_rising'),
    ]).splitlines()]
    assert "$recovery(posedge RN, negedge A, 0.35, notifier);" in lines
    assert "$recovery(posedge RN, posedge A, 0.15, notifier);" in lines
    assert "$recrem(posedge RN, negedge B, 0.36, 0.16, notifier);" in lines


@pytest.mark.parametrize("old, new", [
    ('function : "!A"', 'function : "!(A & B)"'),
    ('function : "1"', 'function : "B"'),
    ('function : "A"', 'function : "C"'),
    ("H H : - : H", "H H : - : L"),
    ("- - L : - : L", "- - L : - : N"),
    ("timing_type : clear;", "timing_type : three_state_enable;"),
    ('"0.16, 0.17, 0.18", ', ""),
    ('related_pin : "RN";\n        timing_sense : positive_unate;\n        when',
     'related_pin : "A";\n        timing_sense : positive_unate;\n        when'),
    ("timing_type : recovery_falling", "timing_type : skew_falling"),
    ('time_unit : "1ns"', 'time_unit : "1ps"'),
    ("L L H : - : L", "L L H : - : H"),
    ("- - L : - : N, \\\n               L L H : - : L", "- - L : - : N, \\\n               L L H : - : N"),
    ("H H H : - : H, \\\n               L H H : - : N, \\\n               H L H : - : N\";\n    }\n    pin (A) {\n"
     "      direction : input;\n      timing",
     "H H H : - : H, \\\n               L H H : - : N\";\n    }\n    pin (A) {\n      direction : input;\n      timing"),
    ("H H - : - : H", "H H H : - : H"),
    ("L - L : - : L", "L H L : - : L"),
    ("timing_type : hold_falling", "timing_type : hold_on_opening"),
    ('related_pin : "E";\n        timing_type : setup_falling', 'related_pin : "A";\n        timing_type : setup_falling'),
    ('"A == 1\'b0 && B == 1\'b0";\n        cell_fall', '"A == 1\'b0 && B == 1\'b0";\n        cell_rise'),
    ("H H : L L : X X", "H H : L L : H L"),
    ("H H : H L : N N", "H H : H L : L H"),
    ("H H : H H : X X", "H H : H H : X"),
    ('"R1 R2", "IQ1 IQ2"', '"R1 R2", "IQ1 IQ2 IQ3"'),
    ('state_function : "IQ2"', 'state_function : "IQ3"'),
    ('state_function : "IQ2"', 'state_function : "IQ1"'),
])
def test_untranslatable_liberty_fails(tmp_path, old, new):
    with pytest.raises(verilog.VerilogError):
        written(tmp_path, [(old, new)])


@pytest.mark.parametrize("old, new, message", [
    ("sdf_cond : \"A == 1'b1 && B == 1'b1\";", "sdf_cond : \"A == 1'b1 & B\";", "is not a product of pins"),
    ("sdf_cond : \"A == 1'b1 && B == 1'b1\";", "sdf_cond : \"A == 1'b1 && B == 1'b0\";", "is not when"),
    ("sdf_cond : \"A == 1'b1 && B == 1'b1\";", "sdf_cond : \"A == 1'b1\";", "is not when"),
    ("sdf_cond : \"A == 1'b1 && B == 1'b1\";", "", "a when and an sdf_cond go together"),
    ('when : "A & B";', 'when : "A | B";', "is not a product of pins"),
    ('when : "A & B";', "", "a when and an sdf_cond go together"),
    ('timing_sense : positive_unate;\n        when', "when", "needs a unate timing_sense"),
    ("positive_unate;\n        timing_type : clear", "negative_unate;\n        timing_type : clear",
     "disagrees with the statetable"),
    ("clear;\n        cell_fall", "preset;\n        cell_rise", "is not a pin that forces H"),
    ('related_pin : "B";\n        cell_rise', 'related_pin : "A";\n        cell_rise', "paths that overlap"),
    ('A";\n        timing_type : removal_falling', 'A";\n        timing_type : recovery_falling',
     "more than one recovery"),
    ("1'b1\";\n        cell_rise", "1'b1\";\n        rise_transition", "a timing group without cell_rise or cell_fall"),
    ("positive_unate;\n        when : \"A & B\";\n        sdf_cond : \"A == 1'b1 && B == 1'b1\";\n        cell_rise",
     "negative_unate;\n        when : \"A & B\";\n        sdf_cond : \"A == 1'b1 && B == 1'b1\";\n        cell_fall",
     "over its timing groups, where the cell's logic gives fall and rise"),
    ('related_pin : "BP";\n        timing_sense : positive_unate;\n        when : "!A";\n        sdf_cond : "A == 1\'b0";\n'
     '        cell_fall', 'related_pin : "BP";\n        timing_sense : negative_unate;\n        when : "!A";\n'
     '        sdf_cond : "A == 1\'b0";\n        cell_rise', "cell_rise over its timing groups, where the cell's logic gives fall"),
])
def test_conditional_and_one_sided_groups_checked(tmp_path, old, new, message):
    with pytest.raises(verilog.VerilogError, match=message):
        written(tmp_path, [(old, new)])


def test_pin_that_moves_the_output_without_an_arc_fails(tmp_path):
    text = CASE.read_text()
    start = text.index('      timing () {\n        related_pin : "BN";')
    end = text.index('      timing () {\n        related_pin : "BP";')
    path = tmp_path / "cells.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(verilog.VerilogError, match="no timing group from BN"):
        verilog.verilog(path)


def test_exact_next_state():
    """Every ternary input and state against the statetable, on storing cells this case lacks."""
    def cell(pins, rows):
        names, table = " ".join(pins), ", ".join(rows)
        body = " ".join(f"pin ({pin}) {{ direction : input; }}" for pin in pins)
        text = f'library (case) {{ cell (c) {{ statetable ("{names}", "IQ") {{ table : "{table}"; }} {body} }} }}'
        return libertyfile.parse(text).child("cell")

    def data_rows(prefix, count):
        return [f"{prefix} {' '.join(levels)} : - : {levels[0] if len(set(levels)) == 1 else 'N'}"
                for levels in itertools.product("LH", repeat=count)]

    cases = [
        (["A", "B"], data_rows("", 2)),
        (["A", "B", "RN"], ["- - L : - : L"] + [row.replace(" :", " H :", 1) for row in data_rows("", 2)]),
        (["S", "RN", "A", "B", "C"], ["H - - - - : - : H", "- L - - - : - : L"] + data_rows("L H", 3)),
        (["R", "A", "B"], ["H - - : - : L"] + data_rows("L", 2)),
        (["A", "BN", "BP"], ["H H - : - : H", "L - L : - : L", "H L - : - : N", "L - H : - : N"]),
        (["A", "B", "E"], ["- - L : - : N"] + [row.replace(" :", " H :", 1) for row in data_rows("", 2)]),
        (["EN", "A", "B"], ["H - - : - : N"] + data_rows("L", 2)),
        (["D", "E", "RN"], ["- - L : - : L", "- L H : - : N", "H H H : - : H", "L H H : - : L"]),
    ]
    for pins, rows in cases:
        lines = verilog.state_block(cell(pins, rows), dict.fromkeys(pins))[0]
        expression = lines[2].split("=", 1)[1].strip().rstrip(";")
        names = pins + ["state"]
        for values in itertools.product((0, 1, None), repeat=len(names)):
            known = dict(zip(names, values))
            unknown = [name for name in names if known[name] is None]
            results = {next_state(pins, rows, {**known, **dict(zip(unknown, fill))})
                       for fill in itertools.product((0, 1), repeat=len(unknown))}
            exact = results.pop() if len(results) == 1 else None
            assert ternary(expression, known) == exact, (pins, known)


def next_state(pins, rows, values):
    """The statetable's next state, from its first matching row."""
    for row in rows:
        levels, _, following = (field.split() for field in row.split(":"))
        if all(level == "-" or (level == "H") == bool(values[pin]) for level, pin in zip(levels, pins)):
            return values["state"] if following == ["N"] else int(following == ["H"])
    raise AssertionError(f"no row matches {values}")


def ternary(expression, values):
    """Verilog's ~, & and | on 0, 1 and None for X."""
    tokens = re.findall(r"\w+|[&|~()]", expression)
    position = 0

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def operand():
        token = take()
        if token == "~":
            value = operand()
            return None if value is None else 1 - value
        if token == "(":
            value = either()
            take()
            return value
        return values[token]

    def both():
        value = operand()
        while position < len(tokens) and tokens[position] == "&":
            take()
            other = operand()
            value = 0 if 0 in (value, other) else None if None in (value, other) else 1
        return value

    def either():
        value = both()
        while position < len(tokens) and tokens[position] == "|":
            take()
            other = both()
            value = 1 if 1 in (value, other) else None if None in (value, other) else 0
        return value

    return either()


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError):
        verilog.verilog(tmp_path / "absent.lib")
    with pytest.raises(SystemExit, match="no such Liberty file"):
        verilog.main([str(tmp_path / "absent.lib"), "--out", str(tmp_path / "cells.v")])
    assert not (tmp_path / "cells.v").exists()


def simulate(tmp_path, bench):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not installed"
    cells = tmp_path / "cells.v"
    cells.write_text(written(tmp_path))
    (tmp_path / "bench.v").write_text(bench)
    compiled = tmp_path / "bench.vvp"

    # Icarus accepts the paths with -gspecify and warns that it ignores the timing checks
    command = ["iverilog", "-g2005", "-gspecify", "-o", str(compiled), str(tmp_path / "bench.v"), str(cells)]
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    assert all("Timing checks are not supported" in line for line in built.stderr.splitlines()), built.stderr
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    return result.stdout.splitlines()


def test_models_compile_and_hold(tmp_path):
    lines = simulate(tmp_path, BENCH)
    assert "DONE" in lines and not any(line.startswith("FAIL") for line in lines), lines


@pytest.mark.parametrize("bench", [UNKNOWN_BENCH, STORING_UNKNOWN_BENCH], ids=["c2", "storing"])
def test_models_show_unknown_state(tmp_path, bench):
    lines = simulate(tmp_path, bench)
    assert "DONE" in lines and not any(line.startswith("FAIL") for line in lines), lines
    calls = [line for line in bench.splitlines() if line.strip().startswith("check(")]
    assert len([line for line in lines if line.startswith("PASS")]) == len(calls), lines


def test_mutex_grants_waits_passes_and_ties(tmp_path):
    lines = simulate(tmp_path, MUTEX_BENCH)
    assert "DONE" in lines and not any(line.startswith("FAIL") for line in lines), lines
    calls = [line for line in MUTEX_BENCH.splitlines() if line.strip().startswith("step(")]
    assert len([line for line in lines if line.startswith("PASS")]) == len(calls) + 1, lines


def test_split_and_gated_models_hold(tmp_path):
    lines = simulate(tmp_path, STORING_BENCH)
    assert "DONE" in lines and not any(line.startswith("FAIL") for line in lines), lines


def test_controller_takes_passes_holds_and_clears(tmp_path):
    lines = simulate(tmp_path, CONTROLLER_BENCH)
    assert "DONE" in lines and not any(line.startswith("FAIL") for line in lines), lines
    calls = [line for line in CONTROLLER_BENCH.splitlines() if line.strip().startswith("step(")]
    assert len([line for line in lines if line.startswith("PASS")]) == len(calls) + 2, lines


def test_three_nodes_that_are_no_controller_fail(tmp_path):
    # Rin low with Aout high would empty a stage that has passed its token on
    with pytest.raises(verilog.VerilogError, match="only as a latch controller"):
        written(tmp_path, [("L H H : H H - : L L H", "L H H : H H - : H H L")])


AOUT_TO_EN = '"1.70, 1.71, 1.72", "1.80, 1.81, 1.82", "1.90, 1.91, 1.92"'
RIN_TO_AIN = '"1.00, 1.01, 1.02", "1.10, 1.11, 1.12", "1.20, 1.21, 1.22"'
RN_TO_EN = '"0.95, 0.96, 0.97", "1.05, 1.06, 1.07", "1.15, 1.16, 1.17"'


def controller_lines(text):
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index("module ocx_hsctl_x1 (Rin, Aout, RN, Ain, Rout, En);")
    return lines[start:lines.index("endmodule", start)]


def test_controller_delays_of_the_refill(tmp_path):
    # Aout to Ain rise 2.61 less Aout to En rise 1.81, and Rin to En fall 1.41 less Rin to Ain rise 1.11
    lines = controller_lines(written(tmp_path))
    assert "assign #(0.8, 0) en_seen = En;" in lines and "assign #(0.3, 0) a_seen = a;" in lines, lines

    # Just inside the limits: C-element delays of 0.01 ns and 0.01 ns under Rin to Ain rise, and a NOR
    # delay 0.01 ns under RN to En fall
    lines = controller_lines(written(tmp_path, [
        (AOUT_TO_EN, '"1.70, 1.71, 1.72", "2.59, 2.60, 2.61", "1.90, 1.91, 1.92"'),
    ]))
    assert "assign #(0.01, 0) en_seen = En;" in lines, lines
    lines = controller_lines(written(tmp_path, [
        (AOUT_TO_EN, '"1.70, 1.71, 1.72", "1.50, 1.51, 1.52", "1.90, 1.91, 1.92"'),
    ]))
    assert "assign #(1.1, 0) en_seen = En;" in lines, lines
    lines = controller_lines(written(tmp_path, [
        (AOUT_TO_EN, '"1.70, 1.71, 1.72", "2.59, 2.60, 2.61", "1.90, 1.91, 1.92"'),
        (RIN_TO_AIN, '"1.00, 1.01, 1.02", "0.35, 0.36, 0.37", "1.20, 1.21, 1.22"'),
    ]))
    assert "assign #(1.05, 0) a_seen = a;" in lines, lines

    # The same NOR delay of 1.2 ns passes once RN to En fall is the slower, so Rin to En fall bounds it
    lines = controller_lines(written(tmp_path, [
        (RN_TO_EN, '"0.95, 0.96, 0.97", "1.55, 1.56, 1.57", "1.15, 1.16, 1.17"'),
        (RIN_TO_AIN, '"1.00, 1.01, 1.02", "0.20, 0.21, 0.22", "1.20, 1.21, 1.22"'),
        (AOUT_TO_EN, '"1.70, 1.71, 1.72", "2.44, 2.45, 2.46", "1.90, 1.91, 1.92"'),
    ]))
    assert "assign #(1.2, 0) a_seen = a;" in lines and "assign #(0.16, 0) en_seen = En;" in lines, lines


@pytest.mark.parametrize("replacements, message", [
    # En reaches A's C-element as the refill's Ain rises
    ([(AOUT_TO_EN, '"1.70, 1.71, 1.72", "2.60, 2.61, 2.62", "1.90, 1.91, 1.92"')], "C-element delay, 0.0 ns"),
    # The C-element delay equals the Rin to Ain rise
    ([(AOUT_TO_EN, '"1.70, 1.71, 1.72", "1.49, 1.50, 1.51", "1.90, 1.91, 1.92"')],
     "C-element delay, 1.11 ns, must lie between 0 and the Rin to Ain rise, 1.11 ns"),
    # The NOR delay equals RN to En fall, the fastest fall of En
    ([(RIN_TO_AIN, '"1.00, 1.01, 1.02", "0.34, 0.35, 0.36", "1.20, 1.21, 1.22"'),
      (AOUT_TO_EN, '"1.70, 1.71, 1.72", "2.59, 2.60, 2.61", "1.90, 1.91, 1.92"')],
     "NOR delay, 1.06 ns, must lie between 0 and the fastest fall of En, 1.06 ns"),
    # A NOR delay of 1.2 ns over RN to En fall, the faster
    ([(RIN_TO_AIN, '"1.00, 1.01, 1.02", "0.20, 0.21, 0.22", "1.20, 1.21, 1.22"'),
      (AOUT_TO_EN, '"1.70, 1.71, 1.72", "2.44, 2.45, 2.46", "1.90, 1.91, 1.92"')],
     "NOR delay, 1.2 ns, must lie between 0 and the fastest fall of En, 1.06 ns"),
    # Rin to Ain rise as slow as Rin to En fall
    ([(RIN_TO_AIN, '"1.00, 1.01, 1.02", "1.40, 1.41, 1.42", "1.20, 1.21, 1.22"')], "NOR delay, 0.0 ns"),
    # Aout to En rise conditional, so no unconditional group gives the refill
    ([('related_pin : "Aout";\n        timing_sense : positive_unate;\n        cell_rise (delay_3x3) {\n'
       '          index_1 ("0.1, 0.4, 1.6");\n          index_2 ("0.002, 0.008, 0.032");\n          values ('
       + AOUT_TO_EN,
       'related_pin : "Aout";\n        timing_sense : positive_unate;\n        when : "Rin";\n'
       '        sdf_cond : "Rin == 1\'b1";\n        cell_rise (delay_3x3) {\n'
       '          index_1 ("0.1, 0.4, 1.6");\n          index_2 ("0.002, 0.008, 0.032");\n          values ('
       + AOUT_TO_EN)], "Aout => En: 0 unconditional timing groups"),
])
def test_controller_delays_out_of_range_fail(tmp_path, replacements, message):
    with pytest.raises(verilog.VerilogError, match=re.escape(message)):
        written(tmp_path, replacements)
