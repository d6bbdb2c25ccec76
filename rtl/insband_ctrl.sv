module insband_ctrl (
  input  logic band,
  input  logic ft,
  output logic msw_on,
  output logic bk_on,
  output logic lft_on,
  output logic hft_on
);

  // the gate cap bypass is off only in the high band with ft low
  assign msw_on = !band | ft;

  // tank banks
  assign bk_on  = !band;
  assign lft_on = !band & ft;
  assign hft_on = band & ft;

endmodule
