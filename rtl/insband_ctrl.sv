module insband_ctrl (
  input  logic band,
  output logic lb_on
);

  // the low band's switches are on while band is low
  assign lb_on = !band;

endmodule
