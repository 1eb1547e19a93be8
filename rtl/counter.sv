`timescale 1ns/1ps

// Double-data-rate up/down counter for the digital CDS of one column.
module counter (
  input  logic       clk,
  input  logic       comp,
  input  logic       cnt_rst,
  input  logic       ud,
  input  logic       hld,
  input  logic       en,
  output logic [9:0] d
);

  // STATE
  logic       half;          // half-rate bit, rising edges
  logic [9:0] upper;         // count bits 10 to 1, falling edges
  logic       rise_sample;   // comp and en sampled on the rising edge
  logic       fall_sample;   // comp and en sampled on the falling edge
  logic       open;          // en seen on the last falling edge
  logic       up;            // direction of the current count
  logic       late;          // samples are applied two edges on
  logic       stop_rise;     // comp seen low in this count, rising edges
  logic       stop_fall;     // comp seen low in this count, falling edges

  logic [10:0] count;
  logic        active;
  logic        rise_turn;
  logic        rise_step;
  logic        fall_step;
  logic        window;

  assign count  = {upper, half ^ upper[0]};
  assign window = en & ~hld;

  // TRIP LATCH
  // A count ends at the first edge that sees comp low. A comparator that chatters about its
  // trip would otherwise be counted again on its way back up, and its code would depend on the
  // parity at which the chatter lands.
  assign active = comp & window & ~stop_rise & ~stop_fall;

  // EDGE ASSIGNMENT
  // A rising edge only toggles the LSB and a falling edge only steps bits 10 to 1,
  // so an up count takes even values on rising edges and odd values on falling
  // edges, and a down count the reverse. en changes after a rising edge, so the
  // first sample of a count is taken on a falling edge and normally applied on
  // the next rising edge. When the parity held at that point does not suit a
  // rising edge, every sample is applied one edge later instead, so no code is
  // lost or gained at the change of direction.
  //
  // en is folded into each sample because the steps trail en by one or two
  // edges. The comparator recovers as soon as the ramp stops, and that must
  // not be counted.
  assign rise_turn = count[0] ^ up;

  assign rise_step = (late ? rise_sample : fall_sample) & rise_turn;

  // the up count stops at +1023
  assign fall_step = (late ? fall_sample : rise_sample) & ~rise_turn
                   & ~(up && count == 11'd1023);

  // RISING EDGE
  always_ff @(posedge clk or posedge cnt_rst)
    if (cnt_rst) begin
      half        <= 1'b0;
      rise_sample <= 1'b0;
      stop_rise   <= 1'b0;
    end else begin
      rise_sample <= active;
      stop_rise   <= window & (stop_rise | ~comp);
      if (rise_step)
        half <= ~half;
    end

  // FALLING EDGE
  // Direction and lag are taken on the first falling edge of a count and kept
  // until the next, so the steps that trail en still see them.
  always_ff @(negedge clk or posedge cnt_rst)
    if (cnt_rst) begin
      upper       <= '0;
      fall_sample <= 1'b0;
      open        <= 1'b0;
      up          <= 1'b0;
      late        <= 1'b0;
      stop_fall   <= 1'b0;
    end else begin
      fall_sample <= active;
      stop_fall   <= window & (stop_fall | ~comp);
      open        <= window;
      if (!open) begin
        up   <= ud;
        late <= count[0] ~^ ud;
      end
      if (fall_step)
        upper <= up ? upper + 10'd1 : upper - 10'd1;
    end

  // OUTPUT CLIP
  assign d = count[10] ? 10'd0 : count[9:0];

endmodule
