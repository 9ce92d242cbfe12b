// One instance of each timed cell, for the SDF test
module sdf_case (a, b, rn, y, q, qr);
  input a, b, rn;
  output y, q, qr;

  ocx_inv_x1 u_inv (.A(a), .Y(y));
  ocx_c2_x1 u_c2 (.A(a), .B(b), .Q(q));
  ocx_c2r_x1 u_c2r (.A(a), .B(b), .RN(rn), .Q(qr));
endmodule
