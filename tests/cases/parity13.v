module parity13 (A0, A1, A2, A3, A4, A5, A6, A7, A8, A9, A10, A11, A12, Y);
  input A0, A1, A2, A3, A4, A5, A6, A7, A8, A9, A10, A11, A12;
  output Y;

  assign Y = A0 ^ A1 ^ A2 ^ A3 ^ A4 ^ A5 ^ A6 ^ A7 ^ A8 ^ A9 ^ A10 ^ A11 ^ A12;
endmodule
