# CI budget

CI may run on a machine with two cores, and `.ci/run` must end within 60 minutes there. We aim for 40. This page records a timed run on two cores of this machine and where the time goes.

## Run

`.ci/run` ran on a clean clone of commit b4af046, which adds ocx_mutex_x1 with its bench, its fault and its place in the routed block, under `taskset -c 0,1`, with an empty HOME and only PATH, PDK_ROOT, PDK, PYTHON_EXE and FLOW_HOME set. It ended green (SIGNOFF OPEN, with only the specification rows of the controller and the FIFO open) after 46 min 36 s. That is inside the limit but past our aim of 40 minutes. For its first 22 minutes a second clean clone ran `.ci/run` on the other six cores (`taskset -c 2-7`), which ended green after 21 min 41 s.

| Part of `.ci/run` | Time |
|---|---|
| `make`, every cell and view | 2112 s |
| `make check`, the tests and the sign-off | 684 s |
| Whole run, with the package check | 2796 s |

The same script took 8 min 55 s at commit 2d752b9 (release 1), 18 min 22 s at f75966f, 20 min 51 s at a872533, which adds ocx_buf_x2 and ocx_c3_x1, and 42 min 54 s at 38858c3, which adds ocx_c2t_x1 and ocx_gc2_x1. During the runs at f75966f and a872533 other jobs used the machine's remaining cores.

In the run at b4af046 the tests took 292 s. The sign-off's checks run side by side, and the longest were spec (220 s), arcs (185 s) and faults (170 s). The spec check is the mutex bench, whose 120 runs at tt simulate 6 ns each at a 10 ps maximum step, and the fault check runs the same 120 again on the copy without the filter. Alone on two cores, the 120 runs at tt took 66 s and the four nominal runs at ss 5 s (`taskset -c 6,7 signoff sim signoff/ocelx.toml mutex`).

## Steps

These steps are from commit 38858c3, before the mutex. A second clean clone of 38858c3 ran the steps of `make` and `make check` one by one under `taskset -c 2,3`, at the same time as the run above, so that each step has a time of its own.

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

Characterisation is four fifths of the run. It grew from 362 s in release 1 for three reasons. There are seven timed cells instead of three, the sizing study lengthened the stacks, so every transient settles more slowly, and ocx_gc2_x1 adds four setup and hold tables and an E pulse search at each corner, each of them one ngspice process on one thread with a 4 ns bracket. Against the run at 38858c3, `make` took 28 s longer with the mutex and `make check` 194 s longer. The co-simulated hsctl and fifo benches and their faults are still to come, so we expect the whole of release 2 to pass 60 minutes on two cores unless the characterisation time comes down first. The constraint and pulse searches are the first place to look, because their bracket and settling windows were sized for the slowest corner and edge.

The sizing sweep (`make sizing`) is not part of CI. Its runs behind doc/reports/sizing.md took 1126 s on 6 cores, 659 s on 8 cores and, for ocx_mutex_x1 alone, 420 s on 3 cores.
