`timescale 1ns / 1ps

module event_readout #(
    parameter int MIN_HOLD_CYCLES = 600
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        req_on,
    input  logic        req_off,
    input  logic [15:0] refractory_cycles,
    output logic        ack
);

  typedef enum logic [1:0] {
    IDLE,
    BUSY,
    HOLD
  } state_t;

  localparam logic [15:0] MinHold = 16'(MIN_HOLD_CYCLES);

  logic       reset_meta, reset_sync;
  logic [1:0] on_sync, off_sync;
  logic       request;
  logic [15:0] hold_cycles;
  logic [15:0] count, count_next;
  state_t     state, state_next;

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

  // handshake
  always_comb begin
    state_next = state;
    count_next = count;
    case (state)
      IDLE: begin
        if (request) state_next = BUSY;
      end
      BUSY: begin
        if (!request) begin
          state_next = HOLD;
          count_next = 16'd0;
        end
      end
      HOLD: begin
        // a request that rises while ack is still high is served again
        if (request) begin
          state_next = BUSY;
        end else if (count + 16'd1 >= hold_cycles) begin
          state_next = IDLE;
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
      ack   <= (state_next != IDLE);
    end
  end

endmodule
