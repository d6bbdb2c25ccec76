`timescale 1ns / 1ps

module insband_ctrl_powerup_tb;

  logic band_low = 1'b0;
  logic band_high = 1'b1;
  logic band_toggle = 1'b0;
  logic lb_on_low;
  logic lb_on_high;
  logic lb_on_toggle;
  int samples = 0;
  int unknowns = 0;

  insband_ctrl dut_low (
    .band (band_low),
    .lb_on(lb_on_low)
  );

  insband_ctrl dut_high (
    .band (band_high),
    .lb_on(lb_on_high)
  );

  insband_ctrl dut_toggle (
    .band (band_toggle),
    .lb_on(lb_on_toggle)
  );

  always #7 band_toggle = !band_toggle;

  // $isunknown on a concatenation reads 1 in this icarus, so each output is tested alone
  function automatic bit known(logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic sample();
    logic [2:0] outputs = {lb_on_low, lb_on_high, lb_on_toggle};
    foreach (outputs[i]) begin
      samples++;
      if (!known(outputs[i])) unknowns++;
    end
    if (!known(lb_on_low) || !known(lb_on_high) || !known(lb_on_toggle))
      $display("UNKNOWN at %0t: lb_on = %b %b %b", $time, lb_on_low, lb_on_high, lb_on_toggle);
  endtask

  // one sample at time zero, once its events have run, then every nanosecond
  initial begin
    $timeformat(-9, 0, " ns", 0);
    #0;
    sample();
    repeat (100) begin
      #1;
      sample();
    end

    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
