// port view of the analog hard macro for the chip netlist
(* blackbox *)
module insband_macro (
  inout wire lg,
  inout wire s,
  inout wire d,
  inout wire rfout,
  input wire band,
  input wire ft,
  inout wire iref,
  inout wire vdd,
  inout wire vss
);
endmodule
