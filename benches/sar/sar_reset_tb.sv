// Reset test of the SAR: no output may be unknown once RST_N is low.
`timescale 1ns / 1ps

module sar_reset_tb;

  localparam real PERIOD = 1000.0;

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

  logic [11:0] outputs;
  logic [11:0] unknown;
  int          checks;
  string       names [12] = '{"code[0]", "code[1]", "code[2]", "code[3]", "code[4]", "code[5]",
                              "hold", "short", "preset", "latch_en", "lclk", "done"};

  assign outputs = {done, lclk, latch_en, preset, short, hold, code};

  // UNKNOWN BITS
  // Each bit is tested alone, because Icarus can report a whole vector as unknown
  // inside a condition when every bit is known.
  task automatic check(input string when);
    checks++;
    for (int i = 0; i < 12; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        if (!unknown[i])
          $display("FAIL %0t ns, %s: %s is %b", $time, when, names[i], outputs[i]);
        unknown[i] = 1'b1;
      end
  endtask

  task automatic half_cycles(input int count, input string when, input logic toggle_pok);
    repeat (count) begin
      #(PERIOD / 4);
      if (toggle_pok)
        pok = !pok;
      #(PERIOD / 4);
      clk = !clk;
      #1;
      check(when);
    end
  endtask

  initial begin
    unknown = '0;
    checks  = 0;

    // power-up with every input unknown, then reset
    clk   = 1'bx;
    rst_n = 1'bx;
    pok   = 1'bx;
    cmp   = 1'bx;
    #10 rst_n = 1'b0;
    #1 check("reset with clk unknown");
    #2000 check("reset with clk unknown");

    // clock held low, then running, POK toggling, cmp unknown
    clk = 1'b0;
    #1 check("reset with clk low");
    #3000 check("reset with clk low");
    pok = 1'b0;
    half_cycles(10, "reset with clk running", 1'b1);

    // release with POK low, cmp still unknown
    pok = 1'b0;
    half_cycles(1, "release", 1'b0);
    #(PERIOD / 4) rst_n = 1'b1;
    #1 check("release");
    half_cycles(8, "idle after release", 1'b0);

    // reset while lclk is high, clock then stopped low
    cmp = 1'b0;
    pok = 1'b1;
    for (int half = 0; half < 100 && lclk !== 1'b1; half++) begin
      #(PERIOD / 2 - 1);
      clk = !clk;
      #1;
    end
    if (lclk !== 1'b1)
      $fatal(1, "sar_reset_tb: lclk never rose, so the last reset was not applied");
    #(PERIOD / 4);
    cmp = 1'bx;
    pok = 1'bx;
    rst_n = 1'b0;
    #1 check("reset in a compare cycle");
    #5000 check("reset in a compare cycle");

    $display("sar_reset_tb: %0d checks", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
