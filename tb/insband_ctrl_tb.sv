`timescale 1ns / 1ps

module insband_ctrl_tb;

  logic band;
  logic lb_on;
  int checks = 0;
  int failures = 0;
  int seed = 1;

  insband_ctrl dut (
    .band (band),
    .lb_on(lb_on)
  );

  // reference decode, written apart from the rtl so that a slip there shows here
  function automatic logic expected_lb_on(logic band_value);
    case (band_value)
      1'b0:    return 1'b1;
      1'b1:    return 1'b0;
      default: return 1'bx;
    endcase
  endfunction

  task automatic apply(logic value);
    band = value;
    #5;
    checks++;
    if (lb_on !== expected_lb_on(value)) begin
      failures++;
      $display("FAIL at %0t: band = %b, lb_on = %b, expected %b", $time, band, lb_on,
               expected_lb_on(value));
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // every input value
    apply(1'b0);
    apply(1'b1);

    // toggles in both directions
    repeat (8) begin
      apply(1'b0);
      apply(1'b1);
    end

    // fixed-seed sequence, repeats included
    repeat (32) apply(1'($urandom(seed)));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
