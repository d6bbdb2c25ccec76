`timescale 1ns / 1ps

module insband_ctrl_powerup_tb;

  // one instance held in each mode and one whose pins toggle at unrelated rates
  localparam int INSTANCES = 5;

  logic [INSTANCES-1:0] band = 5'b01010;
  logic [INSTANCES-1:0] ft = 5'b00110;
  logic [INSTANCES-1:0] msw_on;
  logic [INSTANCES-1:0] bk_on;
  logic [INSTANCES-1:0] lft_on;
  logic [INSTANCES-1:0] hft_on;
  int samples = 0;
  int unknowns = 0;

  for (genvar i = 0; i < INSTANCES; i++) begin : instance_of
    insband_ctrl dut (
      .band  (band[i]),
      .ft    (ft[i]),
      .msw_on(msw_on[i]),
      .bk_on (bk_on[i]),
      .lft_on(lft_on[i]),
      .hft_on(hft_on[i])
    );
  end

  always #7 band[4] = !band[4];
  always #5 ft[4] = !ft[4];

  // $isunknown on a concatenation reads 1 in this icarus, so each output is tested alone
  function automatic bit known(logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic sample();
    logic [3:0] outputs;
    for (int i = 0; i < INSTANCES; i++) begin
      outputs = {msw_on[i], bk_on[i], lft_on[i], hft_on[i]};
      foreach (outputs[j]) begin
        samples++;
        if (!known(outputs[j])) unknowns++;
      end
      if (!known(msw_on[i]) || !known(bk_on[i]) || !known(lft_on[i]) || !known(hft_on[i]))
        $display("UNKNOWN at %0t: band = %b, ft = %b, msw_on bk_on lft_on hft_on = %b %b %b %b",
                 $time, band[i], ft[i], msw_on[i], bk_on[i], lft_on[i], hft_on[i]);
    end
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
