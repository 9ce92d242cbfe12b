// A reset C-element whose output forks to a second C-element and an inverter, with the
// second input of each C-element held high by the tie.

module ocelx_fork (rn, rin, q, q_n);
  input rn, rin;
  output q, q_n;

  wire a, hi;

  ocx_tie u_tie (.HI(hi), .LO());
  ocx_c2r_x1 u_a (.A(rin), .B(hi), .RN(rn), .Q(a));
  ocx_c2_x1 u_q (.A(a), .B(hi), .Q(q));
  ocx_inv_x1 u_q_n (.A(a), .Y(q_n));
endmodule
