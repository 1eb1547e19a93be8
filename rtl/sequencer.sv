`timescale 1ns/1ps

// Row sequencer for the column: shutter, dual-CDS read, power-down and wake.
module sequencer #(
  parameter int SIGNAL_CYCLES = 576
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic sleep,
  input  logic shutter,
  output logic pd,
  output logic az,
  output logic rst,
  output logic tx,
  output logic sel,
  output logic cnt_rst,
  output logic ud,
  output logic hld,
  output logic en,
  output logic ramp_arm,
  output logic ramp_run,
  output logic ready
);

  // STEP LENGTHS IN CLOCK CYCLES
  localparam int WAKE_CYCLES        = 100;
  localparam int SHUTTER_CYCLES     = 25;
  localparam int SHUTTER_TX_CYCLES  = 20;
  localparam int RESET_CYCLES       = 25;
  localparam int AUTOZERO_CYCLES    = 25;
  localparam int ARM_CYCLES         = 10;
  localparam int ARM_BREAK_CYCLES   = 1;   // az open before the ramp steps down
  localparam int RESET_COUNT_CYCLES = 64;
  localparam int HOLD_CYCLES        = 50;
  localparam int HOLD_TX_START      = 5;
  localparam int HOLD_TX_CYCLES     = 25;

  localparam int LONGEST    = SIGNAL_CYCLES > WAKE_CYCLES ? SIGNAL_CYCLES : WAKE_CYCLES;
  localparam int CYCLE_BITS = $clog2(LONGEST);

  typedef enum logic [3:0] {
    SLEEP, WAKE, IDLE, SHUTTER,
    RESET, AUTOZERO, ARM, RESET_COUNT, HOLD, SIGNAL_COUNT, DONE
  } state_t;

  typedef struct packed {
    logic pd;
    logic az;
    logic rst;
    logic tx;
    logic sel;
    logic cnt_rst;
    logic ud;
    logic hld;
    logic en;
    logic ramp_arm;
    logic ramp_run;
    logic ready;
  } controls_t;

  state_t                state, next_state;
  logic [CYCLE_BITS-1:0] cycle, next_cycle;
  logic [CYCLE_BITS-1:0] last_cycle;
  controls_t             controls, next_controls;

  // STEP TIMER
  always_comb
    case (state)
      WAKE:         last_cycle = CYCLE_BITS'(WAKE_CYCLES - 1);
      SHUTTER:      last_cycle = CYCLE_BITS'(SHUTTER_CYCLES - 1);
      RESET:        last_cycle = CYCLE_BITS'(RESET_CYCLES - 1);
      AUTOZERO:     last_cycle = CYCLE_BITS'(AUTOZERO_CYCLES - 1);
      ARM:          last_cycle = CYCLE_BITS'(ARM_CYCLES - 1);
      RESET_COUNT:  last_cycle = CYCLE_BITS'(RESET_COUNT_CYCLES - 1);
      HOLD:         last_cycle = CYCLE_BITS'(HOLD_CYCLES - 1);
      SIGNAL_COUNT: last_cycle = CYCLE_BITS'(SIGNAL_CYCLES - 1);
      default:      last_cycle = '0;
    endcase

  // NEXT STATE
  // Requests that arrive while a step is running are ignored, and sleep is
  // honored only between rows so that a read always finishes.
  always_comb begin
    next_state = state;
    next_cycle = cycle + 1'b1;

    case (state)
      SLEEP:
        if (!sleep) next_state = WAKE;

      WAKE:
        if (sleep)                    next_state = SLEEP;
        else if (cycle == last_cycle) next_state = IDLE;

      IDLE:
        if (sleep)        next_state = SLEEP;
        else if (shutter) next_state = SHUTTER;
        else if (start)   next_state = RESET;

      SHUTTER:      if (cycle == last_cycle) next_state = IDLE;
      RESET:        if (cycle == last_cycle) next_state = AUTOZERO;
      AUTOZERO:     if (cycle == last_cycle) next_state = ARM;
      ARM:          if (cycle == last_cycle) next_state = RESET_COUNT;
      RESET_COUNT:  if (cycle == last_cycle) next_state = HOLD;
      HOLD:         if (cycle == last_cycle) next_state = SIGNAL_COUNT;
      SIGNAL_COUNT: if (cycle == last_cycle) next_state = DONE;
      DONE:         next_state = IDLE;
      default:      next_state = SLEEP;
    endcase

    if (next_state != state || state == SLEEP || state == IDLE)
      next_cycle = '0;
  end

  // CONTROLS OF EACH STEP
  always_comb begin
    next_controls     = '0;
    next_controls.hld = 1'b1;

    case (next_state)
      SLEEP: next_controls.pd    = 1'b1;
      IDLE:  next_controls.ready = 1'b1;

      SHUTTER: begin
        next_controls.rst = 1'b1;
        next_controls.tx  = next_cycle < CYCLE_BITS'(SHUTTER_TX_CYCLES);
      end

      RESET: begin
        next_controls.sel     = 1'b1;
        next_controls.rst     = 1'b1;
        next_controls.az      = 1'b1;
        next_controls.cnt_rst = 1'b1;
      end

      AUTOZERO: begin
        next_controls.sel     = 1'b1;
        next_controls.az      = 1'b1;
        next_controls.cnt_rst = 1'b1;
      end

      // The ramp steps down a cycle after az falls. On the same edge, part of the step reached
      // sum through the autozero switches before their slow buffered gates had opened.
      ARM: begin
        next_controls.sel      = 1'b1;
        next_controls.ramp_arm = next_cycle >= CYCLE_BITS'(ARM_BREAK_CYCLES);
      end

      RESET_COUNT: begin
        next_controls.sel      = 1'b1;
        next_controls.ramp_arm = 1'b1;
        next_controls.ramp_run = 1'b1;
        next_controls.en       = 1'b1;
        next_controls.hld      = 1'b0;
      end

      HOLD: begin
        next_controls.sel      = 1'b1;
        next_controls.ramp_arm = 1'b1;
        next_controls.ud       = 1'b1;
        next_controls.tx       = next_cycle >= CYCLE_BITS'(HOLD_TX_START)
                              && next_cycle < CYCLE_BITS'(HOLD_TX_START + HOLD_TX_CYCLES);
      end

      SIGNAL_COUNT: begin
        next_controls.sel      = 1'b1;
        next_controls.ramp_arm = 1'b1;
        next_controls.ramp_run = 1'b1;
        next_controls.en       = 1'b1;
        next_controls.ud       = 1'b1;
        next_controls.hld      = 1'b0;
      end

      default: ;
    endcase
  end

  // REGISTERS
  // Outputs are decoded from the next state, so each changes on the same edge
  // as the state. cnt_rst is set while rst_n is low to give a known code.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state            <= SLEEP;
      cycle            <= '0;
      controls         <= '0;
      controls.pd      <= 1'b1;
      controls.hld     <= 1'b1;
      controls.cnt_rst <= 1'b1;
    end else begin
      state    <= next_state;
      cycle    <= next_cycle;
      controls <= next_controls;
    end

  assign pd       = controls.pd;
  assign az       = controls.az;
  assign rst      = controls.rst;
  assign tx       = controls.tx;
  assign sel      = controls.sel;
  assign cnt_rst  = controls.cnt_rst;
  assign ud       = controls.ud;
  assign hld      = controls.hld;
  assign en       = controls.en;
  assign ramp_arm = controls.ramp_arm;
  assign ramp_run = controls.ramp_run;
  assign ready    = controls.ready;

endmodule
