// One inverter between two ports, for a delay calculation at one point
module one_inverter (in, out);
  input in;
  output out;
  sg13g2_inv_1 stage (.A(in), .Y(out));
endmodule
