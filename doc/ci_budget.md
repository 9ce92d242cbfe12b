# CI budget

CI may run on a machine with two cores, and `.ci/run` must end within 60 minutes there. We aim for 40. This page records a timed run on two cores of this machine, where the time goes, and what characterisation costs.

## Run

`.ci/run` ran on a clean clone of commit c46b707, which puts the characterisation in settled windows, under `taskset -c 0,1`, with an empty HOME and only PATH, PDK_ROOT, PDK, PYTHON_EXE and FLOW_HOME set. It ended green (SIGNOFF OPEN, with the FIFO's row and two tool rows of the controller open) after 31 min 0 s, inside the 60 minute limit and under the 40 minute aim. The other six cores were idle but for a few short commands.

| Part of `.ci/run` | Time |
|---|---|
| `make`, every cell and view | 985 s |
| `make check`, the tests and the sign-off side by side | 874 s |
| Whole run, with the package check | 1860 s |

The same script took 8 min 55 s at commit 2d752b9 (release 1), 18 min 22 s at f75966f, 20 min 51 s at a872533, which adds ocx_buf_x2 and ocx_c3_x1, 42 min 54 s at 38858c3, which adds ocx_c2t_x1 and ocx_gc2_x1, 46 min 36 s at b4af046, which adds ocx_mutex_x1, and 46 min 34 s at c0af179, which adds ocx_hsctl_x1 (make 2186 s). During the runs at f75966f, a872533 and c0af179 other jobs used the machine's remaining cores.

## Characterisation

Every characterisation job records its CPU time beside its result, and `make cost` prints them. After the run above, `make cost` in its clone printed the table below, 1814 s of CPU time in all. For comparison, characterisation alone took 2052 s of wall time on two cores at 38858c3, before the mutex (see Steps). The later commits of the same change, up to e0af9cc, renamed and reordered but left the characterisation as it was. A clean clone of e0af9cc ran `.ci/run` on all eight cores in 13 min 25 s (make 362 s, make check 443 s), and the Liberty files that it built were byte for byte the committed ones, as were those of the two-core run.

```
corner  job                           CPU s
ss      ocx_hsctl_x1.walk.rows0-3     157.4
ss      ocx_hsctl_x1.walk.rows4-6     156.5
tt      ocx_hsctl_x1.walk.rows4-6     124.8
tt      ocx_hsctl_x1.walk.rows0-3     108.7
ss      ocx_gc2_x1.hold_B              46.1
ss      ocx_gc2_x1.setup_A             42.4
ss      ocx_mutex_x1.R2                41.0
ss      ocx_mutex_x1.R1                37.9
tt      ocx_mutex_x1.R1                37.4
tt      ocx_gc2_x1.hold_B              36.9
ss      ocx_gc2_x1.setup_B             36.6
ss      ocx_c2r_x1.RN                  36.4
ss      ocx_gc2_x1.hold_A              36.0
tt      ocx_gc2_x1.setup_A             35.2
tt      ocx_c2r_x1.RN                  32.9
ss      ocx_gc2_x1.E                   32.8
tt      ocx_mutex_x1.R2                31.2
tt      ocx_gc2_x1.setup_B             31.2
tt      ocx_gc2_x1.E                   30.7
tt      ocx_gc2_x1.hold_A              29.8
ss      ocx_c2t_x1.A                   27.6
ss      ocx_gc2_x1.pulse_E             25.4
tt      ocx_c2t_x1.A                   24.3
tt      ocx_c2r_x1.pulse_RN            23.9
ss      ocx_c2r_x1.pulse_RN            23.4
ss      ocx_gc2_x1.B                   23.0
ss      ocx_c2t_x1.BP                  21.9
tt      ocx_c2t_x1.BN                  21.6
ss      ocx_c2r_x1.B                   21.4
ss      ocx_gc2_x1.A                   21.3
ss      ocx_c3_x1.C                    21.3
tt      ocx_gc2_x1.pulse_E             20.8
ss      ocx_c2_x1.A                    20.1
ss      ocx_c3_x1.B                    19.7
ss      ocx_c2r_x1.A                   19.5
ss      ocx_c2t_x1.BN                  19.0
ss      ocx_c3_x1.A                    18.2
tt      ocx_c2t_x1.BP                  17.3
tt      ocx_gc2_x1.A                   17.2
ss      ocx_c2_x1.B                    16.8
tt      ocx_gc2_x1.B                   16.8
tt      ocx_c3_x1.C                    16.7
ss      ocx_c2r_x1.removal_B           16.5
tt      ocx_c3_x1.B                    16.4
tt      ocx_c2_x1.B                    16.3
tt      ocx_c2r_x1.A                   16.1
ss      ocx_c2r_x1.recovery_B          15.8
tt      ocx_c3_x1.A                    15.3
tt      ocx_c2r_x1.B                   14.7
tt      ocx_c2_x1.A                    14.5
ss      ocx_c2r_x1.removal_A           13.9
tt      ocx_c2r_x1.removal_B           13.7
tt      ocx_c2r_x1.recovery_B          13.5
ss      ocx_c2r_x1.recovery_A          13.0
tt      ocx_c2r_x1.removal_A           11.9
tt      ocx_c2r_x1.recovery_A          11.4
ss      ocx_buf_x2.A                    4.0
ss      ocx_inv_x1.A                    3.9
tt      ocx_buf_x2.A                    3.8
tt      ocx_inv_x1.A                    3.8
tt      ocx_hsctl_x1.leakage            2.1
ss      ocx_hsctl_x1.leakage            2.0
ss      ocx_gc2_x1.leakage              1.4
tt      ocx_c3_x1.leakage               0.9
tt      ocx_gc2_x1.leakage              0.9
ss      ocx_c3_x1.leakage               0.8
ss      ocx_mutex_x1.leakage            0.8
tt      ocx_mutex_x1.leakage            0.7
ss      ocx_c2t_x1.leakage              0.7
ss      ocx_c2r_x1.leakage              0.7
tt      ocx_c2t_x1.leakage              0.6
tt      ocx_c2r_x1.leakage              0.6
ss      ocx_c2_x1.leakage               0.5
tt      ocx_c2_x1.leakage               0.5
tt      ocx_tie.leakage                 0.4
tt      ocx_buf_x2.leakage              0.3
ss      ocx_tie.leakage                 0.3
tt      ocx_inv_x1.leakage              0.3
ss      ocx_buf_x2.leakage              0.3
ss      ocx_inv_x1.leakage              0.3
ss      ocx_hsctl_x1.walk               0.3
tt      ocx_hsctl_x1.walk               0.2

ss      sum                           997.4
tt      sum                           816.4
all     sum                          1813.8
```

To compare with commit cb4ace9, the last before the mutex, clean clones of cb4ace9 and of 21a0cec (whose characteriser c46b707 keeps) ran `make liberty verilog` side by side, cb4ace9 on cores 0 to 3 and 21a0cec on cores 4 to 7, after their layouts and extracted netlists had been built. 21a0cec's build then ran again in a copy until cb4ace9's ended, so that both saw the same load throughout, and the figure below is its first run.

| Build | Wall time | CPU time |
|---|---|---|
| cb4ace9 | 931 s | 3612 s |
| 21a0cec | 534 s | 2037 s |

21a0cec took 0.564 of the CPU time of cb4ace9, where half was the aim. The jobs that both have took 1320 s, 0.365 of cb4ace9's, and the tables of ocx_mutex_x1 and ocx_hsctl_x1, which came after cb4ace9, took 712 s, of which the controller's walk took 544 s. Run the same way, one job beside its cb4ace9 counterpart, the A table of ocx_c3_x1 at ss took 27.2 s against 65.1 s (0.42), and the setup of A of ocx_gc2_x1 at ss 59.0 s against 158.7 s (0.37).

Commit 189d1c7 lengthened the controller's walk from 20 to 31 edges, so that RN clears every state that holds a token, and gave the fastest table points finer steps (doc/characterisation.md, Maximum step). Clean clones of cb4ace9 and 189d1c7 then ran `make liberty verilog` side by side in the same way, and a second copy of 189d1c7 kept cores 4 to 7 busy until cb4ace9 had ended.

| Build | Wall time | CPU time |
|---|---|---|
| cb4ace9 | 846 s | 3276 s |
| 189d1c7 | 545 s | 2110 s |

189d1c7 took 0.644 of the CPU time of cb4ace9. The jobs that both have took 1215 s, 0.371 of cb4ace9's, and the tables of ocx_mutex_x1 and ocx_hsctl_x1 took 886 s, of which the walk took 716 s. cb4ace9 itself took 9 % less CPU time than in the run before, so only figures from the same run are compared. The miss is listed in signoff/pending as `plan:miss:char_cpu_half`.

Three changes made the difference. The windows of the tables end once each edge has settled, where they used to take a fixed span sized for the slowest output at the largest load, so most of a fast point's transient is no longer settled waveform. The searches start near their neighbours' answers and prove their bracket before halving it. The constraint and pulse searches run their set-up edges once alone and judge each trial soon after its last edge, where every trial used to run the longest transient of the table. doc/characterisation.md describes each of them.

## Benches

In the run above the tests took 769 s, with 835 passing and 5 expected failures. The sign-off's checks run side by side, and the longest were spec (650 s from the start of the sign-off), arcs (600 s) and faults (223 s). The spec check holds the mutex's 120 runs at tt and the hsctl bench's two runs, and the faults check runs the mutex's 120 again and the hsctl bench twice on the copy with Rin and Aout exchanged.

The hsctl bench simulates 405 ns at a 100 ps maximum step, and one run took 9.7 s at tt and 9.0 s at ss on one thread at c0af179 (`signoff sim signoff/ocelx.toml hsctl`). tests/test_hsctl_bench.py runs it four times more, at 100 and 50 ps at both corners, in 44 s at c0af179. The fifo bench is still to come.

## Steps

These steps are from commit 38858c3, before the mutex, and were not timed again. A second clean clone of 38858c3 ran the steps of `make` and `make check` one by one under `taskset -c 2,3`, at the same time as a run of `.ci/run`, so that each step has a time of its own.

| Step | Command | Time |
|---|---|---|
| Python environment | `make build/venv/done` | 24 s |
| Layout and LEF | `make gds lef` | 4 s |
| Extraction | `make extracted` | 11 s |
| Characterisation, both corners | `make liberty verilog` | 2052 s |
| Datasheets | `make datasheets` | 1 s |
| Routed block | `make block` | 10 s |
| Tests | `build/venv/bin/python -m pytest -q` | 273 s |
| Sign-off | `signoff run signoff/ocelx.toml` | 205 s |

The sizing sweep (`make sizing`) is not part of CI. Its runs behind doc/reports/sizing.md took 1126 s on 6 cores, 659 s on 8 cores and, for ocx_mutex_x1 alone, 420 s on 3 cores.
