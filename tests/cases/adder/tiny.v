/* Three cells of the library mapped as ital map writes them, for tests/adder.test */

module tiny(a, b, c, y, z);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  output z;
  wire z;
  wire n;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(a),
    .Y(n)
  );
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(n),
    .B(b),
    .Y(y)
  );
  sky130_fd_sc_hd__xnor3_1 _3_ (
    .A(a),
    .B(b),
    .C(c),
    .X(z)
  );
endmodule
