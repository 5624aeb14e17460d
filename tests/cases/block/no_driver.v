// A netlist with no three-state driver.
module empty (a);
  input a;
endmodule
