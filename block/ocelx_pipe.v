// Release 2 block: a four-phase Muller pipeline with a three-way fork and join, a data latch,
// a mutex between two requesters, and spare cells.
//
// s1 takes requests on rin and acknowledges them on ain. Its output is buffered onto the three
// stages s2a, s2b and s2c, whose outputs meet in the three-input join j, and s3 passes the request
// on to rout. Every stage but the join resets to 0 through rn, and the join needs no reset
// because all its inputs are then 0. The latch holds din on dout from the moment the first stage
// takes a request until it acknowledges the return to zero, and is transparent in between. The
// mutex passes r1 to g1 and r2 to g2, one grant at a time, and each grant acknowledges its own
// request.

module ocelx_pipe (rn, rin, ain, rout, aout, din, dout, r1, g1, r2, g2);
  input rn, rin, aout, din, r1, r2;
  output ain, rout, dout, g1, g2;

  wire s1, s1_fork, s2a, s2b, s2c, j, j_n, s3_n, aout_n, open;
  wire hi, lo;

  // Pipeline
  ocx_c2r_x1 u_s1 (.A(rin), .B(j_n), .RN(rn), .Q(s1));
  ocx_buf_x2 u_fork (.A(s1), .Y(s1_fork));
  ocx_c2r_x1 u_s2a (.A(s1_fork), .B(s3_n), .RN(rn), .Q(s2a));
  ocx_c2r_x1 u_s2b (.A(s1_fork), .B(s3_n), .RN(rn), .Q(s2b));
  ocx_c2r_x1 u_s2c (.A(s1_fork), .B(s3_n), .RN(rn), .Q(s2c));
  ocx_c3_x1 u_join (.A(s2a), .B(s2b), .C(s2c), .Q(j));
  ocx_c2r_x1 u_s3 (.A(j), .B(aout_n), .RN(rn), .Q(rout));

  // Acknowledges
  ocx_inv_x1 u_join_n (.A(j), .Y(j_n));
  ocx_inv_x1 u_s3_n (.A(rout), .Y(s3_n));
  ocx_inv_x1 u_aout_n (.A(aout), .Y(aout_n));

  assign ain = s1_fork;

  // Data latch, open while the first stage is empty
  ocx_inv_x1 u_open (.A(s1_fork), .Y(open));
  ocx_gc2_x1 u_latch (.A(din), .B(din), .E(open), .Q(dout));

  // Arbiter between two requesters
  ocx_mutex_x1 u_mutex (.R1(r1), .R2(r2), .G1(g1), .G2(g2));

  // Spare cells for later fixes, with their inputs held by the tie
  ocx_tie u_tie (.HI(hi), .LO(lo));
  ocx_c2r_x1 u_spare_c2r (.A(lo), .B(lo), .RN(hi), .Q());
  ocx_c2_x1 u_spare_c2 (.A(lo), .B(lo), .Q());
  ocx_c2t_x1 u_spare_c2t (.A(lo), .BN(hi), .BP(lo), .Q());
  ocx_inv_x1 u_spare_inv (.A(lo), .Y());
endmodule
