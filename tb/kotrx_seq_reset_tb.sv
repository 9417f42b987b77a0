`timescale 1ns / 1ps

module kotrx_seq_reset_tb;

  localparam real HalfPeriod = 15.625;  // 32 MHz clk_ref

  logic clk_ref = 1'b0;
  logic rst_n = 1'bx;
  logic en = 1'bx;
  logic clock_on = 1'b0;
  logic watching = 1'b0;
  wire  bias_en, fast, if_en, ready;
  int   failures = 0;

  kotrx_seq dut (
      .clk_ref(clk_ref),
      .rst_n  (rst_n),
      .en     (en),
      .bias_en(bias_en),
      .fast   (fast),
      .if_en  (if_en),
      .ready  (ready)
  );

  always #(HalfPeriod) if (clock_on) clk_ref = ~clk_ref;

  // Icarus misreads $isunknown on nets, so x and z are found by reduction.
  function automatic logic unknown(input logic [3:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("FAIL reset at %0.3f ns: %s (bias_en fast if_en ready %b%b%b%b)", $realtime, message,
             bias_en, fast, if_en, ready);
  endtask

  task automatic expect_sleep(input string when);
    if ({bias_en, fast, if_en, ready} !== 4'b0000) fail({"outputs not low ", when});
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk_ref);
    #(HalfPeriod);
  endtask

  // UNKNOWN OUTPUT WATCH
  always @(bias_en, fast, if_en, ready, negedge clk_ref)
    if (watching && unknown({bias_en, fast, if_en, ready})) fail("unknown output");

  initial begin
    // POWER-UP IN RESET
    // Registers start unknown and en is not driven yet. The reset alone, with no
    // clock, must bring every output to a known low.
    #1 rst_n = 1'b0;
    #5 expect_sleep("after reset with no clock");
    watching = 1'b1;

    clock_on = 1'b1;
    cycles(4);
    expect_sleep("with the clock running in reset and en unknown");

    // RELEASE AND WAKE
    en = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    cycles(8);
    expect_sleep("after release with en low");
    en = 1'b1;
    cycles(60);
    if (ready !== 1'b1) fail("no ready 60 cycles after en");

    // SLEEP
    en = 1'b0;
    cycles(8);
    expect_sleep("8 cycles after en fell");

    // RESET WHILE ACTIVE, CLOCK STOPPED
    en = 1'b1;
    cycles(60);
    clock_on = 1'b0;
    #(4 * HalfPeriod) rst_n = 1'b0;
    #5 expect_sleep("after reset with the clock stopped");

    // RELEASE WITH EN HIGH
    #100 rst_n = 1'b1;
    clock_on = 1'b1;
    cycles(60);
    if (ready !== 1'b1) fail("no ready after release with en high");
    en = 1'b0;
    cycles(8);
    expect_sleep("at the end");

    $display("case reset: %0d failures", failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
