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

  typedef enum logic [3:0] {
    IDLE,
    SETTLE,
    ENTRY_HOLD,
    ENTRY_SHORT,
    TRIAL,
    AMPLIFY,
    COMPARE,
    HANDBACK,
    CALIBRATED
  } state_t;

  state_t     state;
  logic [3:0] count;
  logic [2:0] bit_index;
  logic       pok_meta;
  logic       pok_sync;
  logic       keep;
  logic       abort;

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
      hold      <= 1'b0;
      short     <= 1'b0;
      preset    <= 1'b0;
      latch_en  <= 1'b0;
      done      <= 1'b0;
    end else if (abort) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= 3'd5;
      code      <= CODE_MID;
      hold      <= 1'b0;
      short     <= 1'b0;
      preset    <= 1'b0;
      latch_en  <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (pok_sync)
            state <= SETTLE;

        SETTLE: begin
          count <= count + 4'd1;
          if (count == SETTLE_LAST) begin
            state <= ENTRY_HOLD;
            hold  <= 1'b1;
          end
        end

        ENTRY_HOLD: begin
          state  <= ENTRY_SHORT;
          short  <= 1'b1;
          preset <= 1'b1;
        end

        ENTRY_SHORT: begin
          state     <= TRIAL;
          bit_index <= 3'd5;
          code      <= CODE_MID;
        end

        TRIAL: begin
          state  <= AMPLIFY;
          preset <= 1'b0;
        end

        AMPLIFY: begin
          state    <= COMPARE;
          latch_en <= 1'b1;
        end

        COMPARE: begin
          latch_en        <= 1'b0;
          preset          <= 1'b1;
          code[bit_index] <= keep;
          if (bit_index == 3'd0) begin
            state <= HANDBACK;
            short <= 1'b0;
          end else begin
            state                  <= TRIAL;
            bit_index              <= bit_index - 3'd1;
            code[bit_index - 3'd1] <= 1'b1;
          end
        end

        HANDBACK: begin
          state  <= CALIBRATED;
          preset <= 1'b0;
          hold   <= 1'b0;
          done   <= 1'b1;
        end

        default: ;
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
