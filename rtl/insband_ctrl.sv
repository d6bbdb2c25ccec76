module insband_ctrl (
  input  logic band,
  input  logic ft,
  output logic msw_on,
  output logic bk_on,
  output logic lft_on,
  output logic hft_on
);

  // gate cap bypass, open only in the plain high band
  assign msw_on = !band | ft;

  // tank banks
  assign bk_on  = !band;
  assign lft_on = !band & ft;
  assign hft_on = band & ft;

endmodule
