module implicit (a, b, y);
  input a, b;
  output y;
  XOR2 u1 (.A(a), .B(b), .X(n1));
  INV u2 (.A(n1), .Y(y));
endmodule
