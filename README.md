# Ocelx

Ocelx is a 3.3 V cell library for asynchronous control logic on IHP SG13G2. Its cells are built from the kit's thick-oxide devices (sg13_hv_nmos and sg13_hv_pmos) on a row template of our own, and a Python generator draws every layout as gdstk polygons from one table of the kit's design rules. Standby leakage is the figure the library is designed for.

## Quick start

On a fresh machine, from a clone of this repository:

```
make          # draws every cell and writes every view under build/
make check    # runs the tests, then the whole sign-off
```

`make` creates a Python virtual environment in build/venv with gdstk and pytest from PyPI. CI runs `.ci/run`, which installs the system packages it needs and then calls `make check`.

## Needed tools

| Tool | Used for |
|---|---|
| Python 3.11 or newer, with venv | the generator and its tests |
| GNU make, patch | the build, and the planted faults of the sign-off |
| IHP SG13G2 kit under `$PDK_ROOT` | design rules, devices and decks |
| `signoff` | the project's sign-off, which runs KLayout, Magic and Netgen |

Only a `signoff run signoff/ocelx.toml` whose last line reads `SIGNOFF PASS` is signed off. Until then, `signoff/pending` lists every figure not met and every planned part not built, and CI prints it.

## Cells

| Cell | Function | Sites | Devices | Area |
|---|---|---|---|---|
| ocx_inv_x1 | Y = !A | 3 | 2 | 7.26 um2 |
| ocx_tie | HI = 1, LO = 0 | 3 | 2 | 7.26 um2 |
| ocx_c2_x1 | Q = C(A, B) | 12 | 12 | 29.03 um2 |
| ocx_c2r_x1 | Q = C(A, B), RN low forces Q = 0 | 14 | 14 | 33.87 um2 |
| ocx_tap | NWell and substrate ties, also the row end cap | 4 | 0 | 9.68 um2 |
| ocx_fill_x1 | fill for a one-site gap | 1 | 0 | 2.42 um2 |
| ocx_fill_x2 | fill for a two-site gap | 2 | 0 | 4.84 um2 |

Areas and device counts are the lvs figures of `signoff run signoff/ocelx.toml`. The reset of ocx_c2r_x1 is described in doc/cells/ocx_c2r_x1.md.

## Layout of the repository

| Folder | Contents |
|---|---|
| ocelx/ | rule table, template, primitives, cell generators, LEF writer |
| cells/ | hand-written CDL of every cell |
| lef/ | LEF abstracts and the site, generated and committed |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, with cases/ written here and faults/ for the sign-off |
| doc/ | the row template, the design review table and the cell notes |

After a change to the generator, run `make views` to copy the rebuilt LEF over the committed files. The sign-off fails while the two differ.
