ocx_mutex_x1 simultaneous requests

* Both requests rise through ocx_inv_x1 drivers, R2 later than R1 by skew,
* and each grant drives the x1 load of four ocx_inv_x1 inputs and 5 fF.
* The slowest sample grants in under 2 ns, so a run of 6 ns leaves the
* grants settled for over 3 ns. Half the step over twice the length gives
* the same figures within 1 % of VDD (tests/test_mutex_bench.py).
.param tr=0.5n t1=0.5n step=10p stop=6n
Vdd VDD 0 {vdd}
Vss VSS 0 0
V1 a1 0 PWL(0 {vdd} {t1} {vdd} {t1+tr} 0)
V2 a2 0 PWL(0 {vdd} {t1+skew} {vdd} {t1+skew+tr} 0)
xd1 a1 R1 VDD VSS ocx_inv_x1
xd2 a2 R2 VDD VSS ocx_inv_x1
xdut R1 R2 G1 G2 VDD VSS ocx_mutex_x1
xl11 G1 l11 VDD VSS ocx_inv_x1
xl12 G1 l12 VDD VSS ocx_inv_x1
xl13 G1 l13 VDD VSS ocx_inv_x1
xl14 G1 l14 VDD VSS ocx_inv_x1
xl21 G2 l21 VDD VSS ocx_inv_x1
xl22 G2 l22 VDD VSS ocx_inv_x1
xl23 G2 l23 VDD VSS ocx_inv_x1
xl24 G2 l24 VDD VSS ocx_inv_x1
Cw1 G1 0 5f
Cw2 G2 0 5f

.tran {step} {stop}

* Highest levels over the run, and the grants at its end
.meas tran g1max max v(G1)
.meas tran g2max max v(G2)
.meas tran f1max max v(xdut.f1)
.meas tran f2max max v(xdut.f2)
.meas tran g1end find v(G1) at={stop-step}
.meas tran g2end find v(G2) at={stop-step}

* The losing side is the one whose grant ends lower
.meas tran grants param='(g1end > 0.9*vdd) + (g2end > 0.9*vdd)'
.meas tran glitch_pct param='100*(g1end > g2end ? g2max : g1max)/vdd'
.meas tran filter_pct param='100*(g1end > g2end ? f2max : f1max)/vdd'

* Time at which the winning grant reaches 90 % of VDD
Bsum either 0 V=v(G1)+v(G2)
.meas tran granted when v(either)={0.9*vdd} rise=1
.meas tran grant_ns param='granted*1e9'
.end
