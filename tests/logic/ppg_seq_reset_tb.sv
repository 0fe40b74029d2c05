// Reset test of the frame sequencer: outputs must be known one clock after power-up in reset.
`timescale 1ns / 1ps

module ppg_seq_reset_tb;

  localparam int FRAME = 50;
  localparam real HALF_PERIOD = 20.0;

  // rst_n is low from time zero and the clock is unknown for its first period.
  logic clk = 1'bx;
  logic rst_n = 1'b0;
  wire rst_int, led, s1, s2s, s2f, hold, adc_rst;

  ppg_seq dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .rst_int(rst_int),
      .led    (led),
      .s1     (s1),
      .s2s    (s2s),
      .s2f    (s2f),
      .hold   (hold),
      .adc_rst(adc_rst)
  );

  int checks = 0;
  int unknowns = 0;

  // Every output bit that is x or z counts once at each check.
  task automatic check_known(string where);
    logic [6:0] levels = {rst_int, led, s1, s2s, s2f, hold, adc_rst};
    int unknown_bits = 0;
    checks++;
    for (int index = 0; index < 7; index++) if ($isunknown(levels[index])) unknown_bits++;
    if (unknown_bits > 0)
      $display("UNKNOWN at %0t, %s: {rst_int led s1 s2s s2f hold adc_rst} = %b", $realtime, where, levels);
    unknowns += unknown_bits;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // UNKNOWN CLOCK, THEN ONE CLOCK IN RESET
    #(2 * HALF_PERIOD);
    clk = 1'b0;
    #(HALF_PERIOD);
    clk = 1'b1;
    #(HALF_PERIOD / 2);
    check_known("one clock after power-up in reset");
    #(HALF_PERIOD / 2);
    clk = 1'b0;

    // RELEASE AND ONE FRAME
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;
    #(HALF_PERIOD / 2);
    repeat (FRAME) begin
      clk = 1'b1;
      #(HALF_PERIOD / 2);
      check_known("frame after release");
      #(HALF_PERIOD / 2);
      clk = 1'b0;
      #(HALF_PERIOD);
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
