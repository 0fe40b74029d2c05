// Frame sequencer of the PPG channel: a tick counter with one registered output per phase.
`timescale 1ns / 1ps

module ppg_seq #(
    parameter int FRAME_TICKS     = 50,
    parameter int RESET_FIRST     = 39,  // integrator reset, wraps into the next frame
    parameter int RESET_LAST      = 6,
    parameter int LED_FIRST       = 7,
    parameter int LED_LAST        = 32,
    parameter int TRACK_FIRST     = 0,
    parameter int S1_LAST         = 38,
    parameter int S2S_LAST        = 37,  // sampling instant
    parameter int S2F_LAST        = 35,
    parameter int ADC_RESET_FIRST = 36,
    parameter int ADC_RESET_LAST  = 38,
    parameter int HOLD_FIRST      = 39,
    parameter int HOLD_LAST       = 49
) (
    input  logic clk,
    input  logic rst_n,
    output logic rst_int,
    output logic led,
    output logic s1,
    output logic s2s,
    output logic s2f,
    output logic hold,
    output logic adc_rst
);

  localparam int TickBits = $clog2(FRAME_TICKS);

  logic [TickBits-1:0] tick;
  logic [TickBits-1:0] tick_next;

  // Each window holds its first tick and not its last; first > last wraps.
  function automatic logic in_window(input logic [TickBits-1:0] t, input int first, input int last);
    if (first <= last) return (int'(t) >= first) && (int'(t) < last);
    return (int'(t) >= first) || (int'(t) < last);
  endfunction

  assign tick_next = (int'(tick) == FRAME_TICKS - 1) ? '0 : tick + 1'b1;

  // PHASE REGISTERS
  // Outputs are registered from the next tick, so each phase is asserted for exactly its ticks.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tick    <= TickBits'(FRAME_TICKS - 1);
      rst_int <= 1'b1;
      led     <= 1'b0;
      s1      <= 1'b0;
      s2s     <= 1'b0;
      s2f     <= 1'b0;
      hold    <= 1'b0;
      adc_rst <= 1'b0;
    end else begin
      tick    <= tick_next;
      rst_int <= in_window(tick_next, RESET_FIRST, RESET_LAST);
      led     <= in_window(tick_next, LED_FIRST, LED_LAST);
      s1      <= in_window(tick_next, TRACK_FIRST, S1_LAST);
      s2s     <= in_window(tick_next, TRACK_FIRST, S2S_LAST);
      s2f     <= in_window(tick_next, TRACK_FIRST, S2F_LAST);
      hold    <= in_window(tick_next, HOLD_FIRST, HOLD_LAST);
      adc_rst <= in_window(tick_next, ADC_RESET_FIRST, ADC_RESET_LAST);
    end
  end

endmodule
