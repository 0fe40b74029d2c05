// Sequencer wrapper for ngspice co-simulation through d_cosim and Icarus.
`timescale 1ns / 1ps

module ppg_seq_cosim (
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

  // The bridge reports an edge as 0, x, 1, and Icarus takes both steps as edges.
  // Only a definite 1 counts as high here, so each edge is seen once.
  wire clk_clean   = (clk === 1'b1);
  wire rst_n_clean = (rst_n === 1'b1);

  ppg_seq sequencer (
      .clk    (clk_clean),
      .rst_n  (rst_n_clean),
      .rst_int(rst_int),
      .led    (led),
      .s1     (s1),
      .s2s    (s2s),
      .s2f    (s2f),
      .hold   (hold),
      .adc_rst(adc_rst)
  );

endmodule
