`timescale 1ns/1ps

// Column logic: the row sequencer and the dual-CDS counter.
module column_logic #(
  parameter int SIGNAL_CYCLES = 576
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       sleep,
  input  logic       shutter,
  input  logic       comp,
  output logic       pd,
  output logic       az,
  output logic       rst,
  output logic       tx,
  output logic       sel,
  output logic       ramp_arm,
  output logic       ramp_run,
  output logic       ready,
  output logic [9:0] d
);

  // COUNTER CONTROLS
  logic cnt_rst;
  logic ud;
  logic hld;
  logic en;

  sequencer #(
    .SIGNAL_CYCLES(SIGNAL_CYCLES)
  ) steps (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start),
    .sleep    (sleep),
    .shutter  (shutter),
    .pd       (pd),
    .az       (az),
    .rst      (rst),
    .tx       (tx),
    .sel      (sel),
    .cnt_rst  (cnt_rst),
    .ud       (ud),
    .hld      (hld),
    .en       (en),
    .ramp_arm (ramp_arm),
    .ramp_run (ramp_run),
    .ready    (ready)
  );

  logic [9:0] count;

  counter code (
    .clk     (clk),
    .comp    (comp),
    .cnt_rst (cnt_rst),
    .ud      (ud),
    .hld     (hld),
    .en      (en),
    .d       (count)
  );

  // OUTPUT REGISTER
  // The counter is cleared two cycles after a row ends when start is held, so the code is
  // copied on the first clock edge after ready rises and held until the next row ends: a
  // row's code is read out while the next row converts.
  logic ready_seen;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ready_seen <= 1'b0;
      d          <= '0;
    end else begin
      ready_seen <= ready;
      if (ready && !ready_seen) d <= count;
    end

endmodule
