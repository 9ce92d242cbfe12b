# ocx_mutex_x1

ocx_mutex_x1 is a mutual exclusion element. It takes two requests, R1 and R2, and grants at most one of them, on G1 or G2. A request that arrives while the other is granted waits until the other request falls. Requests that rise together are resolved inside the cell, and a filter keeps both grants low until that has happened.

## Schematic

Two NAND2 gates are cross-coupled, n1 = !(R1·n2) and n2 = !(R2·n1), so the request that pulls its NAND output low first holds the other NAND output high. The filter follows. f1 comes from a PMOS whose gate is n1 and whose source is n2, with an NMOS from f1 to VSS gated by n1, and f2 mirrors it. Each filter output drives its grant through a buffer of two inverters, so G1 follows f1 and G2 follows f2. 20 devices in all. The listing below is the cell's CDL (cells/ocx_mutex_x1.cdl).

```
* ocx_mutex_x1: mutual exclusion of R1 and R2, granted on G1 and G2
* A cross-coupled NAND2 pair, a filter that lets f1 rise only once n1 is low
* and n2 high, and a buffer on each grant.
.SUBCKT ocx_mutex_x1 R1 R2 G1 G2 VDD VSS
*.PININFO R1:I R2:I G1:O G2:O VDD:P VSS:G
* cross-coupled NAND2 pair
MP1 n1 R1 VDD VDD sg13_hv_pmos m=1 w=0.40u l=0.60u ng=1
MP2 n1 n2 VDD VDD sg13_hv_pmos m=1 w=0.40u l=0.60u ng=1
MN1 n1 n2 a1 VSS sg13_hv_nmos m=1 w=0.40u l=0.60u ng=1
MN2 a1 R1 VSS VSS sg13_hv_nmos m=1 w=0.40u l=0.60u ng=1
MP3 n2 R2 VDD VDD sg13_hv_pmos m=1 w=0.40u l=0.60u ng=1
MP4 n2 n1 VDD VDD sg13_hv_pmos m=1 w=0.40u l=0.60u ng=1
MN3 n2 n1 a2 VSS sg13_hv_nmos m=1 w=0.40u l=0.60u ng=1
MN4 a2 R2 VSS VSS sg13_hv_nmos m=1 w=0.40u l=0.60u ng=1
* metastability filter
MP5 f1 n1 n2 VDD sg13_hv_pmos m=1 w=0.40u l=0.60u ng=1
MN5 f1 n1 VSS VSS sg13_hv_nmos m=1 w=0.40u l=0.60u ng=1
MP6 f2 n2 n1 VDD sg13_hv_pmos m=1 w=0.40u l=0.60u ng=1
MN6 f2 n2 VSS VSS sg13_hv_nmos m=1 w=0.40u l=0.60u ng=1
* grant buffers
MP7 b1 f1 VDD VDD sg13_hv_pmos m=1 w=0.40u l=0.80u ng=1
MN7 b1 f1 VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
MP8 G1 b1 VDD VDD sg13_hv_pmos m=1 w=0.80u l=0.60u ng=1
MN8 G1 b1 VSS VSS sg13_hv_nmos m=1 w=0.40u l=0.60u ng=1
MP9 b2 f2 VDD VDD sg13_hv_pmos m=1 w=0.40u l=0.80u ng=1
MN9 b2 f2 VSS VSS sg13_hv_nmos m=1 w=0.30u l=0.80u ng=1
MP10 G2 b2 VDD VDD sg13_hv_pmos m=1 w=0.80u l=0.60u ng=1
MN10 G2 b2 VSS VSS sg13_hv_nmos m=1 w=0.40u l=0.60u ng=1
.ENDS
```

### Why a grant can't rise during metastability

When both requests rise at nearly the same time, both NAND outputs start to fall, and the cross-coupled pair can hang with n1 and n2 together near mid-rail before it resolves. The PMOS of f1 sees n2 on its source and n1 on its gate, so it conducts only once n2 is above n1 by more than a PMOS threshold. While n1 and n2 fall or hang together, that difference stays near zero, and the NMOS, whose gate is at mid-rail, holds f1 at VSS. The same holds for f2. Only when the pair has resolved, with one output low and the other high, does one filter output rise.

A plain inverter in place of the filter has no such threshold. With its input near mid-rail it settles about a third of the way up, around 1 V at tt. That level is below the trip point of the grant buffer, so the grant itself stays low, and only the filter output shows the difference (see The filter fault below).

### Sizes

The sizes are the choice of the sizing sweep (doc/reports/sizing.md, Mutual exclusion element), by the rule that the C-elements follow: the least worst-state leakage at ff 3.6 V 125 °C among points that meet drive x1 on both grants at ss and are at most four sites wider than the cell drawn at the least sizes (25 sites). The NAND pair and the filter at 0.60 um and the buffers' first stage at 0.80 um already take all 29 sites, so the sweep could only narrow the grant inverters, to 0.40 um (NMOS) and 0.80 um (PMOS). The cell leaks 1080 pW in its worst state at ff, with both requests low, which is over the 0.5 nW that we expect of a storing cell, and signoff/pending lists it. The all-0.45 um core leaks 3.5 to 3.8 nW.

## Layout

The cell is 29 sites wide. From left to right it holds G1's buffer, the NAND that makes n2 together with the filter of G1, the NAND that makes n1 together with the filter of G2, and G2's buffer. The two halves are mirror images, so each filter PMOS shares its source diffusion with the other NAND's output. Each NAND output must reach the gates of the other half, so it crosses under the other output's diffusion column on a GatPoly bridge and meets its Metal1 at a contact in the gap between the two halves. The bridges lie on the tracks just below and just above the requests, so each request runs under the other half's NAND output for the same length, and the extracted cell couples R2 into n1 and R1 into n2 alike (0.45 fF each). The bridges' tracks are the only place where the halves differ. The filter outputs carry the labels f1 and f2, so a bench can probe them as v(xdut.f1) and v(xdut.f2) on the extracted cell, also under a layout fault.

## Function

Requests must follow the four-phase protocol: a request falls only after its grant has risen, and rises again only after its grant has fallen.

| R1 | R2 | G1 G2 after |
|---|---|---|
| 0 | 0 | 0 0 |
| 1 | 0 | 1 0 |
| 0 | 1 | 0 1 |
| 1 | 1 | G1 G2 before, one of them high |

With R1 granted, R2 rising waits with G2 low. When R1 then falls, G1 falls and G2 rises, so R1 has an arc to G2 and R2 one to G1. Requests that rise at the same time are granted to one side, and which side is not fixed. The Liberty and Verilog models therefore describe only requests that rise apart. In Verilog, requests that rise at the same simulation time give X on both grants.

## Simultaneous requests

The mutex bench (benches/mutex.sp) checks the rows mutex_glitch, mutex_filter and mutex_grants of the specification on the extracted cell. Both requests rise from ocx_inv_x1 drivers, whose inputs fall in 0.5 ns from 0.5 ns into the run, with R2 later than R1 by the skew. Each grant drives four ocx_inv_x1 inputs and 5 fF. The deck prints the highest level of the losing grant and of the losing side's filter output over the run, in % of VDD, and the number of grants above 90 % of VDD at the end. The losing side is the one whose grant ends lower. `signoff run` runs it at skews of 0, 2 ps, −2 ps and 50 ps with 30 mismatch samples each at tt. It runs no ss case of these rows, so tests/test_mutex_bench.py runs the nominal cell at ss at the same skews and holds it to the same limits, and signoff/pending lists the gap as a tool row.

| Corner | Skew | Runs | Losing grant, highest | Losing filter output, highest | Slowest grant at 90 % |
|---|---|---|---|---|---|
| tt | 0 | 30 samples | 0.0041 % | 0.54 % | 3.01 ns |
| tt | 2 ps | 30 samples | 0.0042 % | 0.55 % | 3.30 ns |
| tt | −2 ps | 30 samples | 0.0042 % | 0.54 % | 3.01 ns |
| tt | 50 ps | 30 samples | 0.0042 % | 0.15 % | 2.31 ns |
| ss | 0 | nominal | 0.0037 % | 0.52 % | 3.99 ns |
| ss | 2 ps | nominal | 0.0038 % | 0.51 % | 3.79 ns |
| ss | −2 ps | nominal | 0.0037 % | 0.52 % | 4.09 ns |
| ss | 50 ps | nominal | 0.0043 % | 0.22 % | 3.22 ns |

Exactly one grant is high at the end of every run. The tt figures are those of `signoff run signoff/ocelx.toml`, and the ss figures those of tests/test_mutex_bench.py, both at the commit that adds the cell. The grant times count from the start of the run. Near the balance point either request can win, for example R1 wins 14 of the 30 samples at a skew of 0.

The layout is not exactly symmetric, so the nominal cell at a skew of 0 resolves at both corners, in favour of R1, and the deck adds no noise.

The run lasts 6 ns at a 10 ps maximum step. The slowest grant reaches 90 % of VDD at 4.1 ns (ss, skew −2 ps), so the grants have settled for almost 2 ns when they are read. A run at 5 ps over 12 ns gave the same figures within 0.001 % of VDD on three samples of each skew at tt and on the nominal runs at ss, and tests/test_mutex_bench.py holds the two within 1 % of VDD. The 124 runs took 70 s on two cores (`taskset -c 6,7 signoff sim`), and the filter fault runs the 120 at tt again.

## Resolution time

benches/resolution.py measures how long the pair takes to resolve when the requests are nearly balanced, on the extracted cell at tt, and doc/reports/mutex_resolution.md gives the bench and every point. It first finds the skew where the winner changes, 0.72 ps in favour of R1 at the pins, and then steps the skew away from it from 10 ps down to 10 fs on both sides. The delay from the later request to the winning grant grows from 1.05 ns at 10 ps to 1.94 ns at 10 fs, by tau = 128.5 ps for each factor of e, over a fit from 10 fs to 5 ps. A small-signal reading of the pair at its metastable point gives 129.0 ps. The datasheet carries tau and the fit's range.

## The filter fault

tests/faults/mutex_filter_removed.patch is a deliberate test bug that takes each filter PMOS's source from VDD, so f1 and f2 become plain inverters of n1 and n2 ahead of the same buffers, in layout and schematic alike. The losing grant still stays at 0.013 % of VDD or below in every run, because the buffer hides the inverter's level, and only mutex_filter can catch the fault. It does, but narrowly. Without the filter the losing side's output rises to 3.8 to 6.7 % of VDD in the nominal runs at tt and ss at skews of 0 and ±2 ps, and to 11.2 % at most over the 120 runs at tt, where two samples at a skew of 0 exceed the 10 % limit. With the filter the same level is 0.55 % at most. The margin is thin because the samples rarely land close enough to the balance point for the pair to hang long, and the plain inverter reaches its level of about 1 V only when it does.
