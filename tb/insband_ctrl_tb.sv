`timescale 1ns / 1ps

module insband_ctrl_tb;

  logic band;
  logic ft;
  logic msw_on;
  logic bk_on;
  logic lft_on;
  logic hft_on;
  int checks = 0;
  int failures = 0;
  int seed = 1;

  insband_ctrl dut (
    .band  (band),
    .ft    (ft),
    .msw_on(msw_on),
    .bk_on (bk_on),
    .lft_on(lft_on),
    .hft_on(hft_on)
  );

  // reference decode as a table of the four modes, written apart from the rtl so that a slip
  // there shows here. bits are {msw_on, bk_on, lft_on, hft_on}
  function automatic logic [3:0] expected(logic band_value, logic ft_value);
    case ({band_value, ft_value})
      2'b00:   return 4'b1100;
      2'b01:   return 4'b1110;
      2'b10:   return 4'b0000;
      2'b11:   return 4'b1001;
      default: return 4'bxxxx;
    endcase
  endfunction

  task automatic apply(logic band_value, logic ft_value);
    logic [3:0] outputs;
    logic [3:0] reference;
    string names[4] = '{"hft_on", "lft_on", "bk_on", "msw_on"};
    band = band_value;
    ft = ft_value;
    #5;
    outputs = {msw_on, bk_on, lft_on, hft_on};
    reference = expected(band_value, ft_value);
    for (int i = 0; i < 4; i++) begin
      checks++;
      if (outputs[i] !== reference[i]) begin
        failures++;
        $display("FAIL at %0t: band = %b, ft = %b, %s = %b, expected %b", $time, band, ft,
                 names[i], outputs[i], reference[i]);
      end
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // every mode
    for (int mode = 0; mode < 4; mode++) apply(mode[1], mode[0]);

    // every change of mode, each from every other
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        if (from != to) begin
          apply(from[1], from[0]);
          apply(to[1], to[0]);
        end
      end
    end

    // fixed-seed sequence, repeats included
    repeat (32) apply(1'($urandom(seed)), 1'($urandom(seed)));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
