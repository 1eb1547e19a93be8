`timescale 1ns/1ps

// Reset test of the column logic: every output known after rst_n, whatever the other inputs do.
module reset_case #(
  parameter int CASE = 0
);

  localparam int CYCLES_TO_DOWN_COUNT = 1 + 100 + 1 + 25 + 25 + 10 + 10;

  logic clk, rst_n, start, sleep, shutter, comp;
  logic clock_running = 1'b0;
  logic pd, az, rst, tx, sel, ramp_arm, ramp_run, ready;
  logic [9:0] d;

  column_logic dut (
    .clk, .rst_n, .start, .sleep, .shutter, .comp,
    .pd, .az, .rst, .tx, .sel, .ramp_arm, .ramp_run, .ready, .d
  );

  always #10 if (clock_running) clk = ~clk;

  int    looks    = 0;
  int    unknowns = 0;
  bit    finished = 1'b0;
  string name;

  // Every x or z bit of the outputs counts.
  task automatic look(input string when);
    logic [17:0] outputs;
    int bits = 0;
    outputs = {pd, az, rst, tx, sel, ramp_arm, ramp_run, ready, d};
    foreach (outputs[index])
      if ($isunknown(outputs[index])) bits++;
    looks++;
    unknowns += bits;
    if (bits > 0)
      $display("UNKNOWN %0d bits, %s, %s: pd az rst tx sel ramp_arm ramp_run ready %b, d %b",
               bits, name, when, outputs[17:10], d);
  endtask

  task automatic look_each_edge(input int edges, input string when);
    repeat (edges) begin
      @(clk);
      #1 look(when);
    end
  endtask

  // Inputs start unknown, as at power-up, and rst_n falls from x.
  initial begin
    clk     = 1'bx;
    rst_n   = 1'bx;
    start   = 1'bx;
    sleep   = 1'bx;
    shutter = 1'bx;
    comp    = 1'bx;
    #5;

    case (CASE)
      0: begin
        name = "clock stopped low";
        clk = 1'b0;
        #5 rst_n = 1'b0;
        #1 look("rst_n just fallen");
        #100 look("rst_n held low");
      end

      1: begin
        name = "clock stopped high";
        clk = 1'b1;
        #5 rst_n = 1'b0;
        #1 look("rst_n just fallen");
        #100 look("rst_n held low");
      end

      2: begin
        name = "clock unknown";
        #5 rst_n = 1'b0;
        #1 look("rst_n just fallen");
        #100 look("rst_n held low");
      end

      3: begin
        name = "clock running";
        clk = 1'b0;
        clock_running = 1'b1;
        #27 rst_n = 1'b0;
        #1 look("rst_n just fallen");
        look_each_edge(20, "rst_n held low");
      end

      4: begin
        name = "clock running, comp toggling";
        clk = 1'b0;
        clock_running = 1'b1;
        #27 rst_n = 1'b0;
        #1 look("rst_n just fallen");
        comp = 1'b0;
        repeat (20) begin
          #7 comp = ~comp;
          #3 look("rst_n held low");
        end
      end

      5: begin
        name = "released with the clock stopped";
        clk = 1'b0;
        #5 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        #1 look("rst_n just risen");
        #100 look("rst_n high, no clock edge yet");
      end

      6: begin
        name = "reset in a count, then every input unknown";
        clk     = 1'b0;
        start   = 1'b1;
        sleep   = 1'b0;
        shutter = 1'b0;
        comp    = 1'b1;
        rst_n   = 1'b0;
        clock_running = 1'b1;
        #47 rst_n = 1'b1;
        repeat (CYCLES_TO_DOWN_COUNT) @(posedge clk);
        #5;
        rst_n   = 1'b0;
        start   = 1'bx;
        sleep   = 1'bx;
        shutter = 1'bx;
        comp    = 1'bx;
        #1 look("rst_n just fallen");
        look_each_edge(20, "rst_n held low");
        clock_running = 1'b0;
        #20 clk = 1'bx;
        #1 look("rst_n held low, clock gone unknown");
      end

      7: begin
        name = "released asleep, comp unknown";
        clk   = 1'b0;
        sleep = 1'b1;
        clock_running = 1'b1;
        #27 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        start   = 1'b0;
        shutter = 1'b0;
        look_each_edge(40, "rst_n high, asleep");
      end

      8: begin
        name = "released awake, comp unknown";
        clk     = 1'b0;
        sleep   = 1'b0;
        start   = 1'b0;
        shutter = 1'b0;
        clock_running = 1'b1;
        #27 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        look_each_edge(240, "rst_n high, waking to idle");
      end

      default: begin
        name = "no such case";
      end
    endcase

    clock_running = 1'b0;
    finished = 1'b1;
  end

endmodule


module reset_tb;

  reset_case #(0) case0 ();
  reset_case #(1) case1 ();
  reset_case #(2) case2 ();
  reset_case #(3) case3 ();
  reset_case #(4) case4 ();
  reset_case #(5) case5 ();
  reset_case #(6) case6 ();
  reset_case #(7) case7 ();
  reset_case #(8) case8 ();

  initial begin
    wait (case0.finished && case1.finished && case2.finished && case3.finished && case4.finished
          && case5.finished && case6.finished && case7.finished && case8.finished);
    $display("SUMMARY checks=%0d unknown_bits=%0d",
             case0.looks + case1.looks + case2.looks + case3.looks + case4.looks + case5.looks
             + case6.looks + case7.looks + case8.looks,
             case0.unknowns + case1.unknowns + case2.unknowns + case3.unknowns + case4.unknowns
             + case5.unknowns + case6.unknowns + case7.unknowns + case8.unknowns);
    $finish;
  end

endmodule
