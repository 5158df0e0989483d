`timescale 1ns / 1ps

module event_readout #(
    parameter int MIN_HOLD_CYCLES = 600,
    parameter int TICK_CYCLES     = 50
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        req_on,
    input  logic        req_off,
    input  logic [15:0] refractory_cycles,
    output logic        ack,
    output logic        event_valid,
    input  logic        event_ready,
    output logic        event_polarity,
    output logic [15:0] event_timestamp
);

  typedef enum logic [1:0] {
    IDLE,
    WAIT,
    BUSY,
    HOLD
  } state_t;

  localparam logic [15:0] MinHold = 16'(MIN_HOLD_CYCLES);
  localparam logic [15:0] StaleCycles = 16'd3;
  localparam int TickWidth = (TICK_CYCLES > 1) ? $clog2(TICK_CYCLES) : 1;
  localparam logic [TickWidth-1:0] TickLast = TickWidth'(TICK_CYCLES - 1);

  logic       reset_meta, reset_sync;
  logic [1:0] on_sync, off_sync;
  logic       request;
  logic [15:0] hold_cycles;
  logic [15:0] count, count_next;
  state_t     state, state_next;

  logic [TickWidth-1:0] prescaler;
  logic        tick;
  logic [15:0] timestamp;

  logic        stamp_polarity;
  logic [15:0] stamp_timestamp;
  logic        capture, load, load_stamp, output_free;

  // reset asserts at once and releases on a clock edge
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      reset_meta <= 1'b1;
      reset_sync <= 1'b1;
    end else begin
      reset_meta <= 1'b0;
      reset_sync <= reset_meta;
    end
  end

  // request synchronisers
  always_ff @(posedge clk or posedge reset_sync) begin
    if (reset_sync) begin
      on_sync  <= 2'b00;
      off_sync <= 2'b00;
    end else begin
      on_sync  <= {on_sync[0], req_on};
      off_sync <= {off_sync[0], req_off};
    end
  end

  assign request     = on_sync[1] | off_sync[1];
  assign hold_cycles = (refractory_cycles > MinHold) ? refractory_cycles : MinHold;

  // timestamp counter
  assign tick = (prescaler == TickLast);

  always_ff @(posedge clk or posedge reset_sync) begin
    if (reset_sync) begin
      prescaler <= '0;
      timestamp <= 16'd0;
    end else begin
      prescaler <= tick ? '0 : prescaler + 1'b1;
      if (tick) timestamp <= timestamp + 16'd1;
    end
  end

  // handshake
  assign output_free = !event_valid || event_ready;

  always_comb begin
    state_next = state;
    count_next = count;
    capture    = 1'b0;
    load       = 1'b0;
    load_stamp = 1'b0;
    case (state)
      IDLE: begin
        if (count < StaleCycles) count_next = count + 16'd1;
        // A request seen in the first three cycles rose while ack was high and was kept by
        // the latch, so it gets no word, as in the hold. The third cycle covers a first
        // synchroniser flop that resolves one edge late.
        if (request) begin
          if (count < StaleCycles) begin
            state_next = BUSY;
          end else if (output_free) begin
            load       = 1'b1;
            state_next = BUSY;
          end else begin
            capture    = 1'b1;
            state_next = WAIT;
          end
        end
      end
      // ack stays low while the word is full, so the pixel keeps its request latched
      WAIT: begin
        if (output_free) begin
          load       = 1'b1;
          load_stamp = 1'b1;
          state_next = BUSY;
        end
      end
      BUSY: begin
        if (!request) begin
          state_next = HOLD;
          count_next = 16'd0;
        end
      end
      HOLD: begin
        // a request that rises while ack is still high belongs to the event being served
        if (request) begin
          state_next = BUSY;
        end else if (count + 16'd1 >= hold_cycles) begin
          state_next = IDLE;
          count_next = 16'd0;
        end else begin
          count_next = count + 16'd1;
        end
      end
      default: state_next = HOLD;
    endcase
  end

  // ack comes straight from a flop because it drives the pixel's reset
  always_ff @(posedge clk or posedge reset_sync) begin
    if (reset_sync) begin
      state <= HOLD;
      count <= 16'd0;
      ack   <= 1'b1;
    end else begin
      state <= state_next;
      count <= count_next;
      ack   <= (state_next == BUSY) || (state_next == HOLD);
    end
  end

  // event word
  always_ff @(posedge clk or posedge reset_sync) begin
    if (reset_sync) begin
      stamp_polarity  <= 1'b0;
      stamp_timestamp <= 16'd0;
    end else if (capture) begin
      stamp_polarity  <= on_sync[1];
      stamp_timestamp <= timestamp;
    end
  end

  always_ff @(posedge clk or posedge reset_sync) begin
    if (reset_sync) begin
      event_valid     <= 1'b0;
      event_polarity  <= 1'b0;
      event_timestamp <= 16'd0;
    end else if (load) begin
      event_valid     <= 1'b1;
      event_polarity  <= load_stamp ? stamp_polarity : on_sync[1];
      event_timestamp <= load_stamp ? stamp_timestamp : timestamp;
    end else if (event_ready) begin
      event_valid <= 1'b0;
    end
  end

endmodule
