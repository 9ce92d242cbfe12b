// One ocx_inv_x1 between two ports, for the load-limit checks in OpenSTA
module inverter (a, y);
  input a;
  output y;
  ocx_inv_x1 u_inv (.A(a), .Y(y));
endmodule
