# CI budget

CI may run on a machine with two cores, and `.ci/run` must end within 60 minutes there. We aim for 40. This page records a timed run on two cores of this machine and where the time goes.

## Run

`.ci/run` ran on a clean clone of commit 2d752b9, under `taskset -c 0,1`, with an empty HOME and only PATH, PDK_ROOT, PDK, PYTHON_EXE and FLOW_HOME set. It ended green (SIGNOFF OPEN, with only the release 2 rows of the specification open) after 8 min 55 s, well inside the limit.

| Part of `.ci/run` | Time |
|---|---|
| `make`, every cell and view | 390 s |
| `make check`, the tests and the sign-off | 144 s |
| Whole run, with the package check | 535 s |

## Steps

A second clean clone of the same commit ran the steps of `make` and `make check` one by one under `taskset -c 2,3`, at the same time as the run above, so that each step has a time of its own.

| Step | Command | Time |
|---|---|---|
| Python environment | `make build/venv/done` | 16 s |
| Layout and LEF | `make gds lef` | 2 s |
| Extraction | `make extracted` | 4 s |
| Characterisation, both corners | `make liberty verilog` | 362 s |
| Datasheets | `make datasheets` | 0 s |
| Routed block | `make block` | 2 s |
| Tests | `build/venv/bin/python -m pytest -q` | 58 s |
| Sign-off | `signoff run signoff/ocelx.toml` | 86 s |

Characterisation is two thirds of the run. Its longest jobs are the RN table of ocx_c2r_x1 and the four recovery and removal tables, each one ngspice process on one thread. In the first run the sign-off printed 28 s for drc, 33 s for the routed block, 41 s for arcs and 45 s for the five planted faults, the longest of its checks.

The sizing sweep (`make sizing`) is not part of CI. It took 495 s on eight cores, and from that we expect about half an hour on two, which we have not run.
