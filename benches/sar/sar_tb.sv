// Self-checking testbench of the SAR sequencer around a model of the trim loop.
`timescale 1ns / 1ps

module sar_tb;

  localparam real PERIOD      = 1000.0;
  localparam int  STEP_UV     = 350;    // trim step at the OTA input
  localparam int  DONE_EDGE   = 34;     // table edge of DONE after the synchronised POK
  localparam int  WAIT_LIMIT  = 80;     // clock edges allowed for one calibration
  localparam int  CYCLE_LIMIT = 20000;  // clock edges allowed for the whole run
  localparam int  CMP_DELAY   = 20;     // latch decision after the rise of lclk, ns
  localparam int  CMP_SPOIL   = 50;     // cmp turns to the wrong level this long after the sample, ns

  logic       clk;
  logic       rst_n;
  logic       pok;
  logic       cmp;
  logic [5:0] code;
  logic       hold;
  logic       short;
  logic       preset;
  logic       latch_en;
  logic       lclk;
  logic       done;

  sar dut (.*);

  int failures;
  int cases;
  int cycles;
  int seed = 11;
  string case_name;

  // CLOCK
  // Every edge time is stamped before the edge is driven, so the monitors below
  // can compare it with the time of an output change without a race.
  logic     clock_run;
  realtime  rise_time;
  realtime  fall_time;
  realtime  reset_time;

  initial begin
    clk       = 1'b0;
    clock_run = 1'b1;
    rise_time = -1.0;
    fall_time = -1.0;
    forever begin
      #(PERIOD / 2);
      if (clock_run) begin
        if (clk)
          fall_time = $realtime;
        else
          rise_time = $realtime;
        clk = !clk;
      end
    end
  end

  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT)
      $fatal(1, "sar_tb: no end after %0d clock cycles", CYCLE_LIMIT);
  end

  // FAILURE REPORT
  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t ns, %s: %s", $time, case_name, what);
  endtask

  // ANALOG MODEL
  // The latch compares the OTA offset with the trim code when lclk rises, and cmp
  // is high when the offset is above the code's step, which keeps the trial bit.
  // Once the decision has been sampled the model drives the opposite level, so a
  // sample at any other edge is caught.
  int   offset_uv;
  logic decision;

  function automatic int predict(input int offset);
    predict = 0;
    for (int trial = 1; trial < 64; trial++)
      if (trial * STEP_UV < offset)
        predict = trial;
  endfunction

  initial begin
    cmp      = 1'b0;
    decision = 1'b0;
  end

  always @(posedge lclk) begin
    decision = offset_uv - int'(code) * STEP_UV > 0;
    #(CMP_DELAY) cmp = decision;
  end

  always @(negedge lclk)
    #(CMP_SPOIL) cmp = !decision;

  // REFERENCE SEQUENCE
  // The phase is the edge number of the sequence table in the SAR's description,
  // counted from the edge at which the synchronised POK rises. Phase 0 is idle.
  logic pok_meta;
  logic pok_sync;
  int   phase;
  int   expected_code;
  logic realign;  // the next edge returns the SAR to idle

  always @(posedge clk or negedge rst_n) begin
    logic previous;
    if (!rst_n) begin
      pok_meta = 1'b0;
      pok_sync = 1'b0;
      phase    = 0;
    end else begin
      previous = pok_sync;
      pok_sync = pok_meta;
      pok_meta = pok;
      if (realign) begin
        phase   = 0;
        realign = 1'b0;
      end else if (phase == DONE_EDGE)
        phase = DONE_EDGE;
      else if (!previous)
        phase = 0;
      else
        phase = phase + 1;
    end
  end

  function automatic logic [5:0] code_at(input int t, input int final_code);
    int   step;
    logic [5:0] decided;
    if (t < 15)
      return 6'd32;
    if (t >= 33)
      return 6'(final_code);
    step    = (t - 15) / 3;
    decided = 6'(final_code) & (6'b111111 << (6 - step));
    return decided | (6'd1 << (5 - step));
  endfunction

  task automatic compare(input string name, input logic [31:0] got, input logic [31:0] want);
    if (got !== want)
      fail($sformatf("%s is %0d, expected %0d at phase %0d", name, got, want, phase));
  endtask

  task automatic check_outputs;
    int t;
    t = phase;
    if (^{code, hold, short, preset, latch_en, lclk, done} === 1'bx) begin
      fail($sformatf("unknown output, code %b hold %b short %b preset %b latch_en %b lclk %b done %b",
                     code, hold, short, preset, latch_en, lclk, done));
      return;
    end
    compare("code", code, code_at(t, expected_code));
    compare("hold", hold, t >= 13 && t <= 33);
    compare("short", short, t >= 14 && t <= 32);
    compare("preset", preset, t == 14 || (t >= 15 && t <= 33 && (t - 15) % 3 == 0));
    compare("latch_en", latch_en, t >= 17 && t <= 32 && (t - 17) % 3 == 0);
    compare("done", done, t == DONE_EDGE);
  endtask

  // EDGE CHECKS
  // Outputs are compared just after every rising edge, and lclk in both halves.
  logic checking;

  always @(posedge clk) begin
    #1;
    if (checking && rst_n) begin
      check_outputs();
      compare("lclk in the high half", lclk, 0);
    end
  end

  always @(negedge clk) begin
    #1;
    if (checking && rst_n)
      compare("lclk in the low half", lclk,
              phase >= 17 && phase <= 32 && (phase - 17) % 3 == 0);
  end

  // CHANGE MONITORS
  // A registered output may change only at a rising clock edge or at reset, and
  // lclk only rises at a falling edge and falls at the next rising edge, so every
  // pulse spans a whole low half.
  always @(code or hold or short or preset or latch_en or done)
    if (checking && $realtime != reset_time && !(clk === 1'b1 && $realtime == rise_time))
      fail("output changed away from a rising clock edge");

  always @(lclk)
    if (checking) begin
      if (lclk === 1'b1) begin
        if (!(clk === 1'b0 && $realtime == fall_time))
          fail("lclk rose away from a falling clock edge");
      end else if (lclk === 1'b0) begin
        if (!((clk === 1'b1 && $realtime == rise_time) || $realtime == reset_time))
          fail("lclk fell away from a rising clock edge");
      end else
        fail($sformatf("lclk went to %b", lclk));
    end

  // STIMULUS HELPERS
  task automatic edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic to_high_half;
    @(posedge clk);
    #(PERIOD / 4);
  endtask

  task automatic to_low_half;
    @(negedge clk);
    #(PERIOD / 4);
  endtask

  task automatic wait_phase(input int target);
    int count;
    count = 0;
    while (phase != target && count < WAIT_LIMIT) begin
      @(posedge clk);
      #2;
      count++;
    end
    if (phase != target)
      fail($sformatf("phase %0d never reached", target));
  endtask

  task automatic assert_reset;
    reset_time = $realtime;
    rst_n      = 1'b0;
    #1;
    check_outputs();
    compare("lclk in reset", lclk, 0);
  endtask

  task automatic start(input string name, input int offset);
    case_name     = name;
    to_high_half();
    assert_reset();
    pok           = 1'b0;
    offset_uv     = offset;
    expected_code = predict(offset);
    to_high_half();
    rst_n = 1'b1;
    edges(2);
    #(PERIOD / 4);
    pok = 1'b1;
  endtask

  task automatic finish_case;
    int count;
    count = 0;
    while (done !== 1'b1 && count < WAIT_LIMIT) begin
      @(posedge clk);
      #2;
      count++;
    end
    if (done !== 1'b1)
      fail($sformatf("no DONE within %0d edges", WAIT_LIMIT));
    else if (code !== 6'(expected_code))
      fail($sformatf("final code %0d, expected %0d for %0d uV", code, expected_code, offset_uv));
    cases++;
  endtask

  task automatic calibrate(input string name, input int offset);
    start(name, offset);
    finish_case();
  endtask

  task automatic drop_pok(input int low_edges);
    pok = 1'b0;
    edges(low_edges);
    #(PERIOD / 4);
    pok = 1'b1;
  endtask

  task automatic stop_clock(input int nanoseconds);
    logic [11:0] held;
    held      = {code, hold, short, preset, latch_en, lclk, done};
    clock_run = 1'b0;
    #(nanoseconds);
    if ({code, hold, short, preset, latch_en, lclk, done} !== held)
      fail("outputs moved while the clock was stopped");
    clock_run = 1'b1;
  endtask

  // STATE CORRUPTION
  // A supply dip without reset can leave any value in the state register. The
  // value is written into the register between two edges, and the SAR must be
  // idle with the loop closed after the next rising edge. The outputs are not
  // checked until then, since a latch clock pulse or an open loop is allowed
  // for that one cycle.
  localparam logic [5:0] IDLE = 6'b000000;

  function automatic logic named(input logic [5:0] value);
    case (value)
      6'b000000,  // IDLE
      6'b000001,  // SETTLE
      6'b000010,  // ENTRY_HOLD
      6'b001110,  // ENTRY_SHORT
      6'b001111,  // TRIAL
      6'b000110,  // AMPLIFY
      6'b010110,  // COMPARE
      6'b001010,  // HANDBACK
      6'b100000:  // CALIBRATED
        return 1'b1;
      default:
        return 1'b0;
    endcase
  endfunction

  task automatic corrupt(input logic [5:0] value, input int offset);
    checking = 1'b0;
    dut.state = value;
    #1;
    if (dut.state !== value)
      fail($sformatf("state register reads %b after writing %b", dut.state, value));
    offset_uv     = offset;
    expected_code = predict(offset);
    realign       = 1'b1;
    @(posedge clk);
    #2;
    if ({code, hold, short, preset, latch_en, lclk, done} !== {6'd32, 6'b000000})
      fail($sformatf("not idle one edge after state %b: code %0d hold %b short %b preset %b latch_en %b lclk %b done %b",
                     value, code, hold, short, preset, latch_en, lclk, done));
    checking = 1'b1;
  endtask

  // A named state with corrupted counters runs on to CALIBRATED, whose code
  // only RST_N can renew.
  localparam int RUN_OUT_LIMIT = 37;  // edges from a corrupted SETTLE to CALIBRATED

  task automatic run_out(input string name, input logic [5:0] value, input logic [3:0] count,
                         input logic [2:0] index);
    int edge_count;
    start(name, random_offset());
    wait_phase(3);
    #(PERIOD / 4);
    checking      = 1'b0;
    dut.state     = value;
    dut.count     = count;
    dut.bit_index = index;
    edge_count    = 0;
    while (done !== 1'b1 && edge_count < RUN_OUT_LIMIT) begin
      @(posedge clk);
      #2;
      edge_count++;
    end
    if ({done, hold, short, preset, latch_en} !== 5'b10000)
      fail($sformatf("not calibrated %0d edges after state %b: hold %b short %b preset %b latch_en %b done %b",
                     edge_count, value, hold, short, preset, latch_en, done));
    edges(10);
    #2;
    if ({done, hold, short, preset, latch_en} !== 5'b10000)
      fail("left CALIBRATED without RST_N");

    start({name, ", then reset"}, random_offset());
    checking = 1'b1;
    finish_case();
  endtask

  function automatic int random_offset;
    return $unsigned($random(seed)) % (64 * STEP_UV);
  endfunction

  // CASES
  int at_phase [7] = '{5, 13, 14, 17, 20, 27, 31};
  int illegal;

  initial begin
    failures   = 0;
    cases      = 0;
    cycles     = 0;
    checking   = 1'b0;
    reset_time = 0.0;
    rst_n      = 1'b0;
    pok        = 1'b0;
    offset_uv  = 0;
    realign    = 1'b0;
    #(PERIOD * 3);
    checking = 1'b1;

    // every code, from an offset drawn inside its step
    for (int target = 0; target < 64; target++)
      calibrate($sformatf("code %0d", target),
                target * STEP_UV + 1 + $unsigned($random(seed)) % STEP_UV);

    // offsets at and beyond the ends of the range
    calibrate("offset -20 mV", -20000);
    calibrate("offset -1 uV", -1);
    calibrate("offset 0", 0);
    calibrate("offset 1 uV", 1);
    calibrate("offset at step 63", 63 * STEP_UV);
    calibrate("offset 1 uV above step 63", 63 * STEP_UV + 1);
    calibrate("offset 30 mV", 30000);
    calibrate("offset 1 V", 1000000);

    // POK lost before DONE, at every part of the sequence
    for (int lost = 0; lost < 7; lost++) begin
      start($sformatf("POK lost after phase %0d", at_phase[lost]), 7000 + 1500 * lost);
      wait_phase(at_phase[lost]);
      #(PERIOD / 4);
      drop_pok(3);
      finish_case();
    end

    // a POK dip between two edges is not seen
    start("POK dip between edges", 4200);
    wait_phase(22);
    #(PERIOD / 4);
    pok = 1'b0;
    #(PERIOD / 4);
    pok = 1'b1;
    finish_case();

    // POK lost after DONE, briefly and for long
    calibrate("POK lost after DONE", 15321);
    to_low_half();
    drop_pok(1);
    to_high_half();
    drop_pok(20);
    edges(5);
    #2;
    compare("code after POK loss", code, expected_code);
    compare("done after POK loss", done, 1);
    cases++;

    // reset in the middle of a sequence, in the low half of a compare cycle
    start("reset while stepping", 18000);
    wait_phase(23);
    to_low_half();
    compare("lclk before reset", lclk, 1);
    assert_reset();
    to_high_half();
    offset_uv     = 2100;
    expected_code = predict(offset_uv);
    rst_n = 1'b1;
    finish_case();

    // clock stopped in the high half, in the low half with lclk high, and while settling
    start("clock stopped", 12345);
    wait_phase(6);
    #(PERIOD / 4);
    stop_clock(7000);
    wait_phase(20);
    #(PERIOD / 4);
    stop_clock(5000);
    wait_phase(26);
    to_low_half();
    compare("lclk before the stop", lclk, 1);
    stop_clock(9000);
    finish_case();

    // every illegal state code with POK high, at every phase up to DONE
    illegal = 0;
    for (int value = 0; value < 64; value++)
      if (!named(6'(value))) begin
        start($sformatf("state %b with POK high", 6'(value)), random_offset());
        wait_phase(1 + (illegal * 13) % DONE_EDGE);
        #(PERIOD / 4);
        corrupt(6'(value), random_offset());
        finish_case();
        illegal++;
      end
    if (illegal != 55)
      fail($sformatf("%0d illegal state codes, expected 55", illegal));

    // every illegal state code after DONE, POK low, then a new calibration
    for (int value = 0; value < 64; value++)
      if (!named(6'(value))) begin
        start($sformatf("state %b with POK low", 6'(value)), random_offset());
        wait_phase(DONE_EDGE);
        pok = 1'b0;
        edges(3);
        to_low_half();
        corrupt(6'(value), random_offset());
        edges(2);
        #(PERIOD / 4);
        pok = 1'b1;
        finish_case();
      end

    // idle with the counters and the code corrupted
    for (int trial = 0; trial < 4; trial++) begin
      start($sformatf("idle with corrupted counters %0d", trial), random_offset());
      pok = 1'b0;
      to_low_half();
      checking      = 1'b0;
      dut.count     = 4'(15 - 5 * trial);
      dut.bit_index = 3'(7 - trial);
      dut.code      = 6'($random(seed));
      corrupt(IDLE, random_offset());
      #(PERIOD / 4);
      pok = 1'b1;
      finish_case();
    end

    // named states with corrupted counters, each followed by a reset
    run_out("SETTLE with count 12", 6'b000001, 4'd12, 3'd5);
    run_out("COMPARE with bit index 7", 6'b010110, 4'd12, 3'd7);
    run_out("TRIAL with bit index 6", 6'b001111, 4'd12, 3'd6);
    run_out("CALIBRATED early", 6'b100000, 4'd3, 3'd5);

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
