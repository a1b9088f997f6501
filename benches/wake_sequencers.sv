// Three wake sequencers for one co-simulation

`timescale 1ns / 1ps

// The wake bench runs three cases in one transient. ngspice runs one Icarus
// simulation a session (a second ivlng instance crashes it), so the three
// sequencers share one d_cosim instance through this wrapper, with the clock
// and reset in common as on the bench. Scalar ports keep d_cosim's order plain.
module wake_sequencers #(
    parameter int COUNT = 9
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd0,
    input  logic core_ok0,
    input  logic pd1,
    input  logic core_ok1,
    input  logic pd2,
    input  logic core_ok2,
    output logic byp0,
    output logic ready0,
    output logic byp1,
    output logic ready1,
    output logic byp2,
    output logic ready2
);

  wake_sequencer #(.COUNT(COUNT)) seq0 (
      .clk(clk),
      .rst_n(rst_n),
      .pd(pd0),
      .core_ok(core_ok0),
      .byp(byp0),
      .ready(ready0)
  );

  wake_sequencer #(.COUNT(COUNT)) seq1 (
      .clk(clk),
      .rst_n(rst_n),
      .pd(pd1),
      .core_ok(core_ok1),
      .byp(byp1),
      .ready(ready1)
  );

  wake_sequencer #(.COUNT(COUNT)) seq2 (
      .clk(clk),
      .rst_n(rst_n),
      .pd(pd2),
      .core_ok(core_ok2),
      .byp(byp2),
      .ready(ready2)
  );

endmodule
