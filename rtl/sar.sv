// Power-up offset calibration sequencer for the error amplifier of hokan-ref.
`timescale 1ns / 1ps

module sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pok,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       hold,
  output logic       short,
  output logic       preset,
  output logic       latch_en,
  output logic       lclk,
  output logic       done
);

  localparam logic [5:0] CODE_MID = 6'd32;
  localparam logic [3:0] SETTLE_LAST = 4'd11;  // 12 cycles of settling

  // The trial bit is kept when cmp is at this level. cmp high means the OTA
  // output is above VLREF, and the sign chain in the core's file makes that a
  // request for more code. Change it only together with that chain.
  localparam logic KEEP_LEVEL = 1'b1;

  // STATE ENCODING
  // Every control is a bit of the state register, so each one comes straight
  // from a flip-flop and no state can hold a wrong combination. The low bit
  // only tells apart the states whose controls are equal. The other 55 codes
  // are illegal and lead to IDLE at the next edge.
  //                                   done latch_en preset short hold, low bit
  localparam logic [5:0] IDLE        = 6'b0_0_0_0_0_0;
  localparam logic [5:0] SETTLE      = 6'b0_0_0_0_0_1;
  localparam logic [5:0] ENTRY_HOLD  = 6'b0_0_0_0_1_0;
  localparam logic [5:0] ENTRY_SHORT = 6'b0_0_1_1_1_0;
  localparam logic [5:0] TRIAL       = 6'b0_0_1_1_1_1;
  localparam logic [5:0] AMPLIFY     = 6'b0_0_0_1_1_0;
  localparam logic [5:0] COMPARE     = 6'b0_1_0_1_1_0;
  localparam logic [5:0] HANDBACK    = 6'b0_0_1_0_1_0;
  localparam logic [5:0] CALIBRATED  = 6'b1_0_0_0_0_0;

  logic [5:0] state;
  logic [3:0] count;
  logic [2:0] bit_index;
  logic       pok_meta;
  logic       pok_sync;
  logic       keep;
  logic       abort;

  assign {done, latch_en, preset, short, hold} = state[5:1];

  // POK SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pok_meta <= 1'b0;
      pok_sync <= 1'b0;
    end else begin
      pok_meta <= pok;
      pok_sync <= pok_meta;
    end
  end

  // DECISION AND ABORT
  assign keep = (cmp == KEEP_LEVEL);

  // A loss of POK before DONE restarts the sequence from idle, because the
  // trial results are worthless on a failing supply.
  assign abort = !pok_sync && state != IDLE && state != CALIBRATED;

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= 3'd5;
      code      <= CODE_MID;
    end else if (abort) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= 3'd5;
      code      <= CODE_MID;
    end else begin
      case (state)
        // The counters and code are set again here because a supply dip can
        // corrupt them while the state stays idle.
        IDLE: begin
          count     <= '0;
          bit_index <= 3'd5;
          code      <= CODE_MID;
          if (pok_sync)
            state <= SETTLE;
        end

        SETTLE: begin
          count <= count + 4'd1;
          if (count == SETTLE_LAST)
            state <= ENTRY_HOLD;
        end

        ENTRY_HOLD:
          state <= ENTRY_SHORT;

        ENTRY_SHORT: begin
          state     <= TRIAL;
          bit_index <= 3'd5;
          code      <= CODE_MID;
        end

        TRIAL:
          state <= AMPLIFY;

        AMPLIFY:
          state <= COMPARE;

        COMPARE: begin
          code[bit_index] <= keep;
          if (bit_index == 3'd0) begin
            state <= HANDBACK;
          end else begin
            state                  <= TRIAL;
            bit_index              <= bit_index - 3'd1;
            code[bit_index - 3'd1] <= 1'b1;
          end
        end

        HANDBACK:
          state <= CALIBRATED;

        CALIBRATED: ;

        default: begin
          state     <= IDLE;
          count     <= '0;
          bit_index <= 3'd5;
          code      <= CODE_MID;
        end
      endcase
    end
  end

  // LATCH CLOCK
  // The latch evaluates in the low half of the compare cycle. A gate on the high
  // half gave a few-ns pulse at the rising edge where latch_en falls, which
  // flipped the latch's output just as cmp was sampled.
  sar_clock_gate latch_gate (
    .clk   (clk),
    .rst_n (rst_n),
    .en    (latch_en),
    .gclk  (lclk)
  );

endmodule
