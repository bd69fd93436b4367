// Two inverters in a ring
module central_five ();
  wire a;
  wire b;
  INVX u1 (.A(b), .Y(a));
  INVX u2 (.A(a), .Y(b));
endmodule
