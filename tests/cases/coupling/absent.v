module absent_block (a, b, c, P1, P2, P3, P4, CLK);
  input a, b, c, P1, P2, P3, P4, CLK;
  wire under, past, lost;

  fq_inv_t1 u1 (.A(a), .P1(P1), .P2(P2), .Y(under));
  fq_nand3_t2 u2 (.A(a), .B(b), .C(c), .P2(P2), .P3(P3), .Y(past));
  fq_inv_t3 u3 (.A(under), .P3(P3), .P4(P4), .Y(lost));
endmodule
