`timescale 1ns/1ps

// Self-checking testbench of the column logic against a behavioural model of its rows and codes.
module column_logic_tb;

  parameter int SIGNAL_CYCLES = 576;
  parameter int SEED          = 20261;

  localparam int     RESET_EDGES  = 128;
  localparam int     SIGNAL_EDGES = 2 * SIGNAL_CYCLES;
  localparam longint EDGE_PS      = 10_000;
  localparam longint NO_TRIP      = -1;
  localparam int     FULL_SCALE   = 1023;

  // CONTROL VECTORS
  // Bits in the order pd az rst tx sel cnt_rst ud hld en ramp_arm ramp_run ready.
  localparam logic [11:0] PD       = 12'b1000_0000_0000;
  localparam logic [11:0] AZ       = 12'b0100_0000_0000;
  localparam logic [11:0] RST      = 12'b0010_0000_0000;
  localparam logic [11:0] TX       = 12'b0001_0000_0000;
  localparam logic [11:0] SEL      = 12'b0000_1000_0000;
  localparam logic [11:0] CNT_RST  = 12'b0000_0100_0000;
  localparam logic [11:0] UD       = 12'b0000_0010_0000;
  localparam logic [11:0] HLD      = 12'b0000_0001_0000;
  localparam logic [11:0] EN       = 12'b0000_0000_1000;
  localparam logic [11:0] RAMP_ARM = 12'b0000_0000_0100;
  localparam logic [11:0] RAMP_RUN = 12'b0000_0000_0010;
  localparam logic [11:0] READY    = 12'b0000_0000_0001;

  localparam logic [11:0] IN_RESET     = PD | HLD | CNT_RST;
  localparam logic [11:0] ASLEEP       = PD | HLD;
  localparam logic [11:0] WAKING       = HLD;
  localparam logic [11:0] WAITING      = READY | HLD;
  localparam logic [11:0] SHUTTER_OPEN = RST | TX | HLD;
  localparam logic [11:0] SHUTTER_END  = RST | HLD;
  localparam logic [11:0] PIXEL_RESET  = SEL | RST | AZ | CNT_RST | HLD;
  localparam logic [11:0] AUTOZERO     = SEL | AZ | CNT_RST | HLD;
  localparam logic [11:0] ARMED        = SEL | RAMP_ARM | HLD;
  localparam logic [11:0] DOWN_COUNT   = SEL | RAMP_ARM | RAMP_RUN | EN;
  localparam logic [11:0] HOLDING      = SEL | RAMP_ARM | UD | HLD;
  localparam logic [11:0] TRANSFER     = SEL | RAMP_ARM | UD | HLD | TX;
  localparam logic [11:0] UP_COUNT     = SEL | RAMP_ARM | RAMP_RUN | EN | UD;
  localparam logic [11:0] FINISHED     = HLD;

  // CLOCK AND INPUTS
  logic clk = 1'b0;
  logic rst_n, start, sleep, shutter, comp;

  always #10 clk = ~clk;

  // DESIGN
  logic       pd, az, rst, tx, sel, ramp_arm, ramp_run, ready;
  logic [9:0] d;

  column_logic #(
    .SIGNAL_CYCLES(SIGNAL_CYCLES)
  ) dut (
    .clk, .rst_n, .start, .sleep, .shutter, .comp,
    .pd, .az, .rst, .tx, .sel, .ramp_arm, .ramp_run, .ready, .d
  );

  // The counter on its own, driven directly.
  logic       counter_comp, counter_rst, counter_ud, counter_hld, counter_en;
  logic [9:0] counter_d;

  counter lone (
    .clk, .comp(counter_comp), .cnt_rst(counter_rst), .ud(counter_ud),
    .hld(counter_hld), .en(counter_en), .d(counter_d)
  );

  // CHECKS
  int    checks   = 0;
  int    failures = 0;
  string scenario = "power-up";

  function automatic void check_in(input string where, input bit passed, input string what);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL %s: %s", where, what);
    end
  endfunction

  function automatic void check(input bit passed, input string what);
    check_in(scenario, passed, what);
  endfunction

  function automatic int clip(input int value);
    return value < 0 ? 0 : value > FULL_SCALE ? FULL_SCALE : value;
  endfunction

  // ROW MODEL
  // Each step is entered on a rising edge and sets the controls for the cycles that follow.
  logic [11:0] expected = IN_RESET;
  string       step_name = "reset";
  int          step_serial = 0;
  event        row_started, down_count_started, hold_started, up_count_started, idle_entered;

  function automatic void enter(input logic [11:0] controls, input string name);
    if (controls != expected || name != step_name) begin
      expected    = controls;
      step_name   = name;
      step_serial = step_serial + 1;
    end
  endfunction

  task automatic hold_step(input logic [11:0] controls, input string name, input int cycles);
    enter(controls, name);
    repeat (cycles) @(posedge clk);
  endtask

  task automatic read_row;
    enter(PIXEL_RESET, "pixel reset");
    -> row_started;
    repeat (25) @(posedge clk);
    hold_step(AUTOZERO, "autozero", 25);
    hold_step(SEL | HLD, "autozero open", 1);
    hold_step(ARMED, "arm", 9);
    -> down_count_started;
    hold_step(DOWN_COUNT, "reset count", 64);
    -> hold_started;
    hold_step(HOLDING, "hold", 5);
    hold_step(TRANSFER, "hold transfer", 25);
    hold_step(HOLDING, "hold settle", 20);
    -> up_count_started;
    hold_step(UP_COUNT, "signal count", SIGNAL_CYCLES);
    hold_step(FINISHED, "done", 1);
  endtask

  task automatic take_shutter;
    hold_step(SHUTTER_OPEN, "shutter", 20);
    hold_step(SHUTTER_END, "shutter end", 5);
  endtask

  // Requests are seen on a rising edge. Sleep is taken only between rows, and a wake
  // that sees sleep again goes straight back to sleep.
  bit awake;

  always begin : model
    enter(IN_RESET, "reset");
    wait (rst_n === 1'b1);
    @(posedge clk);
    forever begin
      while (sleep) begin
        enter(ASLEEP, "sleep");
        @(posedge clk);
      end

      enter(WAKING, "wake");
      awake = 1'b1;
      for (int cycle = 0; cycle < 100 && awake; cycle++) begin
        @(posedge clk);
        if (sleep) awake = 1'b0;
      end

      if (awake) begin
        enter(WAITING, "idle");
        -> idle_entered;
      end
      while (awake) begin
        @(posedge clk);
        if (sleep) begin
          awake = 1'b0;
        end else if (shutter || start) begin
          if (shutter) take_shutter;
          else read_row;
          enter(WAITING, "idle");
          -> idle_entered;
        end
      end
    end
  end

  always @(negedge rst_n) disable model;

  // STEP CHECKS
  // Outputs are compared with the model in the middle of every cycle, one check for each step.
  logic [11:0] actual;
  int          seen_serial = 0;
  string       seen_step   = "reset";
  string       seen_scenario;
  int          step_cycles = 0;
  int          wrong_cycles = 0;
  string       first_wrong;

  // The counter controls stay inside the top, so they are read there.
  assign actual = {pd, az, rst, tx, sel, dut.cnt_rst, dut.ud, dut.hld, dut.en,
                   ramp_arm, ramp_run, ready};

  function automatic void close_step;
    if (step_cycles > 0)
      check_in(seen_scenario, wrong_cycles == 0,
               $sformatf("step %s (%0d cycles): %0d cycles wrong, first %s",
                         seen_step, step_cycles, wrong_cycles, first_wrong));
    step_cycles  = 0;
    wrong_cycles = 0;
  endfunction

  always @(negedge clk) begin
    if (step_serial != seen_serial) begin
      close_step();
      seen_serial   = step_serial;
      seen_step     = step_name;
      seen_scenario = scenario;
    end
    if (actual !== expected) begin
      if (wrong_cycles == 0)
        first_wrong = $sformatf("cycle %0d: pd az rst tx sel cnt_rst ud hld en ramp_arm ramp_run ready %b, expected %b",
                                step_cycles, actual, expected);
      wrong_cycles++;
    end
    step_cycles++;
  end

  // COMPARATOR
  // comp rises after the ramp's step in the pixel reset and in the hold, and falls at a time
  // given in ps after the rising edge that opens each count.
  longint reset_fall_ps  = NO_TRIP;
  longint signal_fall_ps = NO_TRIP;

  always @(row_started) #5 comp = 1'b1;
  always @(hold_started) #15 comp = 1'b1;

  always @(down_count_started)
    if (reset_fall_ps != NO_TRIP) #(reset_fall_ps / 1000.0) comp = 1'b0;

  always @(up_count_started)
    if (signal_fall_ps != NO_TRIP) #(signal_fall_ps / 1000.0) comp = 1'b0;

  // Edges at which comp is high, counted from the edges' own times. A fall that lands exactly
  // on an edge is a race in a zero-delay simulation, so either count is taken there.
  function automatic int edges_high(input longint fall_ps, input int edges, input bit with_tie);
    int count = 0;
    if (fall_ps == NO_TRIP) return edges;
    for (int edge_number = 1; edge_number <= edges; edge_number++)
      if (edge_number * EDGE_PS < fall_ps || (with_tie && edge_number * EDGE_PS == fall_ps))
        count++;
    return count;
  endfunction

  function automatic longint trip_after(input int edges);
    return edges * EDGE_PS + EDGE_PS / 2;
  endfunction

  // CONVERSIONS
  logic [9:0] last_code;
  bit         last_code_valid = 1'b0;

  task automatic convert(input string label, input longint reset_fall, input longint signal_fall);
    int lowest, highest;
    lowest  = clip(edges_high(signal_fall, SIGNAL_EDGES, 0) - edges_high(reset_fall, RESET_EDGES, 1));
    highest = clip(edges_high(signal_fall, SIGNAL_EDGES, 1) - edges_high(reset_fall, RESET_EDGES, 0));
    reset_fall_ps  = reset_fall;
    signal_fall_ps = signal_fall;

    // A fall past the hold's comp rise would leak into the signal count.
    if (reset_fall > (RESET_EDGES + 1) * EDGE_PS || signal_fall > (SIGNAL_EDGES + 1) * EDGE_PS) begin
      check(1'b0, $sformatf("%s: trip outside its count", label));
      return;
    end

    @(negedge clk) start = 1'b1;
    @(row_started);
    @(negedge clk) start = 1'b0;

    @(up_count_started);
    if (last_code_valid)
      check(d === last_code, $sformatf("%s: d %0d changed from the last code %0d before the row ended",
                                       label, d, last_code));

    @(idle_entered);
    @(posedge clk);
    @(negedge clk);
    if (lowest == highest)
      check(d === 10'(lowest), $sformatf("%s: d %0d, expected %0d", label, d, lowest));
    else
      check(!$isunknown(d) && d >= lowest && d <= highest,
            $sformatf("%s: d %0d, expected %0d to %0d", label, d, lowest, highest));
    last_code       = d;
    last_code_valid = 1'b1;
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  // COUNTER MODEL
  // A count runs while en is high and hld low, takes its direction from ud at its first edge,
  // and steps once for each edge at which comp is high, up to the first edge at which comp is
  // low. The up count stops at 1023, and cnt_rst clears the count at once.
  int counter_model   = 0;
  bit counter_running = 1'b0;
  bit counter_up      = 1'b0;
  bit counter_tripped = 1'b0;

  always @(posedge counter_rst) begin
    counter_model   = 0;
    counter_running = 1'b0;
    counter_tripped = 1'b0;
  end

  always @(clk) begin
    bit running;
    running = counter_en === 1'b1 && counter_hld === 1'b0 && counter_rst === 1'b0;
    if (running && !counter_running) counter_up = counter_ud;
    if (!running) counter_tripped = 1'b0;
    counter_running = running;
    if (running && counter_comp !== 1'b1) counter_tripped = 1'b1;
    if (running && !counter_tripped) begin
      if (!counter_up) counter_model = counter_model - 1;
      else if (counter_model < FULL_SCALE) counter_model = counter_model + 1;
    end
  end

  // Controls change on a rising edge, as the sequencer's do.
  task automatic counter_controls(input logic reset, input logic up, input logic held,
                                  input logic enabled);
    @(posedge clk);
    counter_rst <= reset;
    counter_ud  <= up;
    counter_hld <= held;
    counter_en  <= enabled;
  endtask

  // Samples are applied up to two edges late, so the count is read after a quiet cycle.
  task automatic counter_check(input string label);
    repeat (2) @(posedge clk);
    @(negedge clk);
    check(counter_d === 10'(clip(counter_model)),
          $sformatf("%s: d %0d, expected %0d (count %0d)", label, counter_d, clip(counter_model),
                    counter_model));
  endtask

  // One count of the given number of edges with comp high, then comp low to the count's end.
  task automatic counter_window(input logic up, input int high_edges, input int window_cycles);
    counter_comp <= 1'b1;
    counter_controls(1'b0, up, 1'b0, 1'b1);
    repeat (high_edges) @(clk);
    counter_comp <= 1'b0;
    while (!clk) @(clk);
    repeat (window_cycles) @(posedge clk);
    counter_controls(1'b0, up, 1'b1, 1'b0);
  endtask

  // comp high, low for a few edges, high again and then low to the count's end
  task automatic counter_chatter(input logic up, input int high_edges, input int low_edges,
                                 input int again_edges);
    counter_comp <= 1'b1;
    counter_controls(1'b0, up, 1'b0, 1'b1);
    repeat (high_edges) @(clk);
    counter_comp <= 1'b0;
    repeat (low_edges) @(clk);
    counter_comp <= 1'b1;
    repeat (again_edges) @(clk);
    counter_comp <= 1'b0;
    while (!clk) @(clk);
    repeat (2) @(posedge clk);
    counter_controls(1'b0, up, 1'b1, 1'b0);
  endtask

  task automatic counter_clear;
    counter_controls(1'b1, 1'b0, 1'b1, 1'b0);
    counter_controls(1'b0, 1'b0, 1'b1, 1'b0);
  endtask

  // SEQUENCES
  task automatic sequencer_cases;
    scenario = "asleep after reset";
    wait_cycles(20);

    scenario = "wake";
    sleep = 1'b0;
    wait_cycles(110);

    scenario = "shutter pulse";
    shutter = 1'b1;
    wait_cycles(1);
    shutter = 1'b0;
    wait_cycles(30);

    scenario = "shutter held for two shutters";
    shutter = 1'b1;
    wait_cycles(30);
    shutter = 1'b0;
    wait_cycles(30);

    scenario = "shutter before start";
    shutter = 1'b1;
    start   = 1'b1;
    wait_cycles(2);
    shutter = 1'b0;
    @(row_started);
    @(negedge clk) start = 1'b0;
    @(idle_entered);
    wait_cycles(5);

    scenario = "start during shutter";
    shutter = 1'b1;
    wait_cycles(1);
    shutter = 1'b0;
    wait_cycles(10);
    start = 1'b1;
    @(row_started);
    @(negedge clk) start = 1'b0;
    scenario = "shutter and sleep during a row";
    wait_cycles(100);
    shutter = 1'b1;
    wait_cycles(3);
    shutter = 1'b0;
    sleep = 1'b1;
    @(idle_entered);
    wait_cycles(40);

    scenario = "sleep during wake";
    sleep = 1'b0;
    wait_cycles(50);
    sleep = 1'b1;
    wait_cycles(3);
    sleep = 1'b0;
    wait_cycles(110);

    scenario = "sleep, shutter and start together";
    sleep   = 1'b1;
    shutter = 1'b1;
    start   = 1'b1;
    wait_cycles(10);
    sleep = 1'b0;
    wait_cycles(120);
    shutter = 1'b0;
    @(row_started);
    @(negedge clk) start = 1'b0;
    @(idle_entered);
    wait_cycles(3);

    scenario = "start held for two rows";
    start = 1'b1;
    @(row_started);
    @(idle_entered);
    @(row_started);
    @(negedge clk) start = 1'b0;
    @(idle_entered);
    wait_cycles(3);

    scenario = "reset during a row";
    start = 1'b1;
    @(up_count_started);
    start = 1'b0;
    wait_cycles(40);
    #5 rst_n = 1'b0;
    wait_cycles(3);
    check(d === 10'd0, $sformatf("d %0d while rst_n is low", d));
    #5 rst_n = 1'b1;
    wait_cycles(110);
    check(ready === 1'b1, "not ready after the wake that follows a reset");
  endtask

  task automatic conversion_cases;
    int reset_edges;
    int signal_edges[$] = '{0, 1, 2, 3, 511, 512, 1023, 1024, 1088};

    scenario = "row after reset";
    convert("reset 64 edges, signal 464 edges", trip_after(64), trip_after(464));

    // every reset trip against the signal trips
    scenario = "trips";
    for (reset_edges = 0; reset_edges <= RESET_EDGES; reset_edges++) begin
      foreach (signal_edges[index])
        convert($sformatf("reset %0d edges, signal %0d edges", reset_edges, signal_edges[index]),
                trip_after(reset_edges), trip_after(signal_edges[index]));
      convert($sformatf("reset %0d edges, no signal trip", reset_edges), trip_after(reset_edges),
              NO_TRIP);
    end

    // comparator edge across both clock edges in 1 ns steps
    scenario = "reset trip moved";
    for (int edges = 0; edges <= 126; edges += 63)
      for (int step = 0; step <= 20; step++)
        convert($sformatf("reset fall %0d ns after edge %0d, signal 600 edges", step, edges),
                edges * EDGE_PS + step * 1000, trip_after(600));

    scenario = "signal trip moved";
    for (int reset = 0; reset <= 1; reset++)
      for (int step = 0; step <= 20; step++)
        convert($sformatf("reset %0d edges, signal fall %0d ns after edge 511", reset, step),
                trip_after(reset), 511 * EDGE_PS + step * 1000);
    for (int step = 0; step <= 20; step++) begin
      convert($sformatf("reset 0 edges, signal fall %0d ns after edge 0", step),
              trip_after(0), step * 1000);
      convert($sformatf("reset 0 edges, signal fall %0d ns after edge 1022", step),
              trip_after(0), 1022 * EDGE_PS + step * 1000);
      convert($sformatf("reset 128 edges, signal fall %0d ns after edge %0d", step, SIGNAL_EDGES - 2),
              trip_after(128), (SIGNAL_EDGES - 2) * EDGE_PS + step * 1000);
    end
  endtask

  task automatic random_conversions(input int rows);
    longint reset_fall, signal_fall;
    scenario = "random trips";
    for (int row = 0; row < rows; row++) begin
      reset_fall  = $urandom_range(RESET_EDGES * 10_000 + 9_999, 0);
      signal_fall = $urandom_range(10, 0) == 0 ? NO_TRIP
                  : longint'($urandom_range(SIGNAL_EDGES * 10_000 + 9_999, 0));
      convert($sformatf("row %0d, reset fall %0d ps, signal fall %0d ps", row, reset_fall, signal_fall),
              reset_fall, signal_fall);
    end
  endtask

  task automatic counter_cases;
    scenario = "counter alone";
    counter_comp <= 1'b0;
    counter_clear();
    counter_check("cleared");

    // each control alone
    counter_comp <= 1'b1;
    counter_controls(1'b0, 1'b1, 1'b0, 1'b0);
    repeat (10) @(posedge clk);
    counter_check("hld low, en low: no count");

    counter_controls(1'b0, 1'b1, 1'b1, 1'b1);
    repeat (10) @(posedge clk);
    counter_check("en high, hld high: no count");

    counter_controls(1'b0, 1'b1, 1'b0, 1'b1);
    repeat (10) @(posedge clk);
    counter_controls(1'b0, 1'b1, 1'b1, 1'b0);
    counter_check("en high, hld low, ud high: up count");

    counter_controls(1'b0, 1'b0, 1'b0, 1'b1);
    repeat (3) @(posedge clk);
    counter_controls(1'b0, 1'b0, 1'b1, 1'b0);
    counter_check("ud low: down count");

    counter_controls(1'b0, 1'b1, 1'b1, 1'b0);
    repeat (5) @(posedge clk);
    counter_controls(1'b0, 1'b0, 1'b1, 1'b0);
    counter_check("ud toggled with the count stopped");

    @(posedge clk) counter_rst <= 1'b1;
    #1 check(counter_d === 10'd0, $sformatf("d %0d just after cnt_rst rose", counter_d));
    counter_controls(1'b1, 1'b1, 1'b0, 1'b1);
    repeat (5) @(posedge clk);
    check(counter_d === 10'd0, $sformatf("d %0d with cnt_rst and a count together", counter_d));
    counter_controls(1'b0, 1'b1, 1'b0, 1'b1);
    repeat (4) @(posedge clk);
    counter_controls(1'b0, 1'b1, 1'b1, 1'b0);
    counter_check("count after cnt_rst fell with en high");

    // hld pauses a count and the parity survives the pause
    for (int odd = 0; odd <= 1; odd++)
      for (int pause = 1; pause <= 2; pause++)
        for (int up = 0; up <= 1; up++) begin
          counter_clear();
          counter_window(1'b1, 2 + odd, 1);
          counter_comp <= 1'b1;
          counter_controls(1'b0, up, 1'b0, 1'b1);
          repeat (3) @(posedge clk);
          counter_controls(1'b0, up, 1'b1, 1'b1);
          repeat (pause) @(posedge clk);
          counter_controls(1'b0, up, 1'b0, 1'b1);
          repeat (2) @(clk);
          counter_comp <= 1'b0;
          repeat (2) @(posedge clk);
          counter_controls(1'b0, up, 1'b1, 1'b0);
          counter_check($sformatf("%0d edges up, then a count with ud %0d paused by hld for %0d cycles",
                                  2 + odd, up, pause));
        end

    // ud changed inside a count is not taken
    counter_comp <= 1'b1;
    counter_controls(1'b0, 1'b1, 1'b0, 1'b1);
    repeat (4) @(posedge clk);
    counter_controls(1'b0, 1'b0, 1'b0, 1'b1);
    repeat (4) @(posedge clk);
    counter_controls(1'b0, 1'b0, 1'b1, 1'b0);
    counter_check("ud fell inside an up count");

    // down then up from both parities
    for (int down = 0; down <= 5; down++)
      for (int up = 0; up <= 5; up++) begin
        counter_clear();
        counter_window(1'b0, down, 2);
        counter_window(1'b1, up, 2);
        counter_check($sformatf("%0d edges down, %0d edges up", down, up));
      end

    // negative counts read 0
    counter_clear();
    counter_window(1'b0, 7, 1);
    counter_check("7 edges down");
    counter_window(1'b1, 5, 1);
    counter_check("7 down, 5 up");
    counter_window(1'b1, 4, 1);
    counter_check("7 down, 9 up");

    // the up count stops at full scale and still counts down from there
    counter_clear();
    counter_window(1'b1, 1100, 1);
    counter_check("1100 edges up");
    counter_window(1'b0, 5, 1);
    counter_check("1100 up, 5 down");
    counter_clear();
    counter_window(1'b0, 3, 1);
    counter_window(1'b1, 1026, 1);
    counter_check("3 down, 1026 up");
    counter_window(1'b1, 2, 1);
    counter_check("3 down, 1026 up, 2 up");

    // a comparator that chatters at its trip is counted only up to its first low edge
    for (int up = 0; up <= 1; up++)
      for (int high_edges = 3; high_edges <= 4; high_edges++)
        for (int low_edges = 1; low_edges <= 2; low_edges++) begin
          counter_clear();
          counter_chatter(1'(up), high_edges, low_edges, 3);
          counter_check($sformatf("%s count, comp high %0d edges, low %0d, high 3 more",
                                  up ? "up" : "down", high_edges, low_edges));
        end

    // all controls at once
    counter_clear();
    counter_window(1'b1, 9, 1);
    counter_comp <= 1'b1;
    counter_controls(1'b1, 1'b0, 1'b0, 1'b1);
    counter_controls(1'b0, 1'b0, 1'b1, 1'b1);
    counter_controls(1'b0, 1'b1, 1'b0, 1'b0);
    counter_controls(1'b0, 1'b1, 1'b0, 1'b1);
    repeat (2) @(posedge clk);
    counter_comp <= 1'b0;
    counter_controls(1'b0, 1'b0, 1'b1, 1'b0);
    counter_check("cnt_rst, ud, hld and en changed together");
  endtask

  // Random counts: a random run of controls, comp high from each count's start to a random trip.
  task automatic random_counts(input int rounds);
    scenario = "counter, random counts";
    counter_clear();
    for (int round = 0; round < rounds; round++) begin
      if ($urandom_range(7, 0) == 0) counter_clear();
      counter_window($urandom_range(1, 0), $urandom_range(40, 0), $urandom_range(3, 0));
      if ($urandom_range(1, 0)) begin
        counter_controls(1'b0, $urandom_range(1, 0), 1'b1, $urandom_range(1, 0));
        repeat ($urandom_range(3, 0)) @(posedge clk);
      end
      counter_check($sformatf("round %0d", round));
    end
  endtask

  // MAIN
  int seed;

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = SEED;
    $display("seed %0d", seed);
    void'($urandom(seed));

    rst_n   = 1'b0;
    start   = 1'b0;
    sleep   = 1'b1;
    shutter = 1'b0;
    comp    = 1'b0;
    counter_comp = 1'b0;
    counter_rst  = 1'b1;
    counter_ud   = 1'b0;
    counter_hld  = 1'b1;
    counter_en   = 1'b0;
    #35 rst_n = 1'b1;

    sequencer_cases();
    counter_cases();
    random_counts(200);
    conversion_cases();
    random_conversions(300);

    wait_cycles(2);
    close_step();
    $display("SUMMARY checks=%0d failures=%0d", checks, failures);
    $finish;
  end

endmodule
