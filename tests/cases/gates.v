////////////////////////////////////////////////////////////////
// gates.v  one cell for each Verilog gate primitive
////////////////////////////////////////////////////////////////

module case_nand2 (Y, A, B);
  output Y;
  input  A, B;
  nand g0 (Y, A, B);
endmodule

module case_and2 (Y, A, B);
  output Y;
  input  A, B;
  and g0 (Y, A, B);
endmodule

module case_nor2 (Y, A, B);
  output Y;
  input  A, B;
  nor g0 (Y, A, B);
endmodule

module case_or2 (Y, A, B);
  output Y;
  input  A, B;
  or g0 (Y, A, B);
endmodule

module case_xor2 (Y, A, B);
  output Y;
  input  A, B;
  xor g0 (Y, A, B);
endmodule

module case_xnor2 (Y, A, B);
  output Y;
  input  A, B;
  xnor g0 (Y, A, B);
endmodule

module case_inv (Y, A);
  output Y;
  input  A;
  not g0 (Y, A);
endmodule

module case_buf (Y, A);
  output Y;
  input  A;
  buf g0 (Y, A);
endmodule
