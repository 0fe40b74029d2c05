// Self-checking testbench of the frame sequencer against a tick table of the frame.
`timescale 1ns / 1ps

module ppg_seq_tb;

  localparam int FRAME = 50;
  localparam real HALF_PERIOD = 20.0;  // 25 MHz bench clock
  localparam int OUTPUTS = 7;
  localparam int REPORT_LIMIT = 20;

  // EXPECTED FRAME
  // One row per output, one character per tick from tick 0 on the left, typed from the frame table.
  function automatic string frame_row(int output_index);
    case (output_index)
      //         0         1         2         3         4
      //         01234567890123456789012345678901234567890123456789
      0: return "11111100000000000000000000000000000000011111111111";  // rst_int, 39 to 6
      1: return "00000001111111111111111111111111000000000000000000";  // led, 7 to 32
      2: return "11111111111111111111111111111111111111000000000000";  // s1, 0 to 38
      3: return "11111111111111111111111111111111111110000000000000";  // s2s, 0 to 37
      4: return "11111111111111111111111111111111111000000000000000";  // s2f, 0 to 35
      5: return "00000000000000000000000000000000000000011111111110";  // hold, 39 to 49
      6: return "00000000000000000000000000000000000011000000000000";  // adc_rst, 36 to 38
      default: return "";
    endcase
  endfunction

  function automatic string output_name(int output_index);
    case (output_index)
      0: return "rst_int";
      1: return "led";
      2: return "s1";
      3: return "s2s";
      4: return "s2f";
      5: return "hold";
      6: return "adc_rst";
      default: return "?";
    endcase
  endfunction

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic rst_int, led, s1, s2s, s2f, hold, adc_rst;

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

  always #(HALF_PERIOD) clk = ~clk;

  // REFERENCE STATE
  // The frame starts at tick 0 on the first rising edge after the release of rst_n.
  int edges_since_release = -1;  // -1 while rst_n is low
  int checks = 0;
  int failures = 0;
  int ticks_seen[FRAME];
  int reset_checks = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) edges_since_release <= -1;
    else edges_since_release <= edges_since_release + 1;
  end

  function automatic logic [OUTPUTS-1:0] observed();
    return {rst_int, led, s1, s2s, s2f, hold, adc_rst};
  endfunction

  function automatic logic expected_level(int output_index, int tick);
    string row = frame_row(output_index);
    if (row.len() != FRAME) $fatal(1, "frame row %0d has %0d ticks", output_index, row.len());
    if (tick < 0) return output_index == 0;  // integrator reset only
    return row[tick] == "1";
  endfunction

  task automatic compare(string where);
    logic [OUTPUTS-1:0] levels = observed();
    int tick = (edges_since_release < 0) ? -1 : edges_since_release % FRAME;
    for (int index = 0; index < OUTPUTS; index++) begin
      logic got = levels[OUTPUTS-1-index];
      logic want = expected_level(index, tick);
      checks++;
      if (got !== want) begin
        failures++;
        if (failures <= REPORT_LIMIT)
          $display("MISMATCH at %0t, %s, tick %0d: %s is %b, expected %b", $realtime, where, tick,
                   output_name(index), got, want);
      end
    end
    if (tick >= 0) ticks_seen[tick]++;
    else reset_checks++;
  endtask

  // Outputs are compared once per tick, a quarter period after each rising edge.
  task automatic run_ticks(int count);
    repeat (count) begin
      @(posedge clk);
      #(HALF_PERIOD / 2);
      compare("frame");
    end
  endtask

  // Reset is asserted and released a quarter period after a rising edge, away from every clock edge.
  task automatic assert_reset();
    @(posedge clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b0;
    #1;
    compare("reset asserted");
  endtask

  task automatic release_reset();
    @(posedge clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;
    #1;
    compare("reset released");
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 1, " ns", 0);
    foreach (ticks_seen[tick]) ticks_seen[tick] = 0;

    // power-up reset, then three whole frames and part of a fourth
    run_ticks(3);
    release_reset();
    run_ticks(3 * FRAME + 23);

    // reset in the LED window, held for more than a frame
    assert_reset();
    run_ticks(FRAME + 7);
    release_reset();
    run_ticks(2 * FRAME + 42);

    // one-tick reset in hold, then a frame and the ADC reset of the next
    assert_reset();
    release_reset();
    run_ticks(FRAME + 37);

    // reset between the two sampler edges
    assert_reset();
    run_ticks(2);
    release_reset();
    run_ticks(FRAME);

    // COVERAGE
    foreach (ticks_seen[tick])
      if (ticks_seen[tick] < 2) begin
        failures++;
        $display("COVERAGE tick %0d checked %0d times", tick, ticks_seen[tick]);
      end
    if (reset_checks < FRAME) begin
      failures++;
      $display("COVERAGE reset state checked %0d times", reset_checks);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
