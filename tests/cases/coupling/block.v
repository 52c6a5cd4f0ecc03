// Structural netlist in the shape that the flow writes after routing.
module block (a, d, P1, P2, P3, P4);
  input a;
  input d;
  input P1;
  input P2;
  input P3;
  input P4;

  wire y1;
  wire \pipe.y[0] ;
  wire n1;

  fq_inv_t1 u1 (.A(a), .P1(P1), .P2(P2), .Y(y1));
  fq_inv_t3 u2 (.A(y1),
    .P3(P3),
    .P4(P4),
    .Y(\pipe.y[0] ));
  sg13g2_inv_1 u3 (.A(d),
    .Y(n1));
endmodule
