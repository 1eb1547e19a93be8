`timescale 1ns/1ps

// Column logic with one input and one output vector for ngspice d_cosim.
module column_logic_cosim (inputs, outputs);

  parameter SIGNAL_CYCLES = 576;

  // Bits are listed most significant first in the d_cosim instance.
  input  wire [5:0]  inputs;   // clk comp rst_n start sleep shutter
  output wire [17:0] outputs;  // pd az rst tx sel ramp_arm ramp_run ready d[9:0]

  column_logic #(
    .SIGNAL_CYCLES(SIGNAL_CYCLES)
  ) core (
    .clk      (inputs[5]),
    .comp     (inputs[4]),
    .rst_n    (inputs[3]),
    .start    (inputs[2]),
    .sleep    (inputs[1]),
    .shutter  (inputs[0]),
    .pd       (outputs[17]),
    .az       (outputs[16]),
    .rst      (outputs[15]),
    .tx       (outputs[14]),
    .sel      (outputs[13]),
    .ramp_arm (outputs[12]),
    .ramp_run (outputs[11]),
    .ready    (outputs[10]),
    .d        (outputs[9:0])
  );

endmodule
