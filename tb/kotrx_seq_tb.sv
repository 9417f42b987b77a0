`timescale 1ns / 1ps

module kotrx_seq_tb;

  localparam real Period = 31.25;  // 32 MHz clk_ref, ns
  localparam real Skew = 2.0;  // gate models add 1 ns at each register, ns
  localparam real ReadyLimit = 2000.0;  // en to ready, ns
  localparam real BiasLimit = 2.0;  // %
  localparam real CommonModeLimit = 10.0;  // mV
  localparam int FastCycles = 16;
  localparam int BiasCycles = 48;
  localparam int ReadyCycles = 4;
  localparam int TailCycles = 2;
  localparam int SyncFlops = 2;
  localparam int ClockAfterEn = 6;  // cycles that clk_ref must run after en falls
  localparam real Idle = 10000.0;  // ns before each wake, so the bias starts cold

  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic clock_on = 1'b0;
  wire  bias_en, fast, if_en, ready;

  real rf_emf = 0.0;
  real lo_diff = 0.0;
  real vdda = 1.8;
  real if_p, if_n, bias_error_pct, if_cm_error_mv;

  kotrx_seq dut (
      .clk_ref(clk_ref),
      .rst_n  (rst_n),
      .en     (en),
      .bias_en(bias_en),
      .fast   (fast),
      .if_en  (if_en),
      .ready  (ready)
  );

  kotrx_model #(
      .STEP_PS(1000.0)
  ) model (
      .rf_emf        (rf_emf),
      .lo_diff       (lo_diff),
      .vdda          (vdda),
      .bias_en       (bias_en),
      .fast          (fast),
      .if_en         (if_en),
      .if_p          (if_p),
      .if_n          (if_n),
      .bias_error_pct(bias_error_pct),
      .if_cm_error_mv(if_cm_error_mv)
  );

  always #(Period / 2) if (clock_on) clk_ref = ~clk_ref;

  // BOOKKEEPING
  int failures = 0;
  int case_failures;
  string case_name = "reset";
  int seed = 20250;
  realtime wake_start = 0, en_fall = 0;
  realtime bias_rise = 0, bias_fall = 0, fast_rise = 0, if_rise = 0, if_fall = 0, ready_fall = 0;
  realtime worst_ready = 0;
  logic unclamped = 1'b0;  // if_en has risen since bias_en did
  int ready_rises = 0;
  int bias_falls = 0;
  real pulses[5] = '{10.0, Period, 20 * Period, 47 * Period, 50 * Period};  // ns
  int reset_cycles[2] = '{8, BiasCycles + ReadyCycles + 8};  // after en is seen

  task automatic fail(input string message);
    failures++;
    if (failures <= 40)
      $display("FAIL %s at %0.3f ns: %s (bias_en fast if_en ready %b%b%b%b)", case_name, $realtime,
               message, bias_en, fast, if_en, ready);
  endtask

  function automatic logic near(input realtime time_ns, input real cycles);
    return time_ns > cycles * Period - Skew && time_ns < cycles * Period + Skew;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Icarus misreads $isunknown on nets, so x and z are found by reduction.
  function automatic logic unknown(input logic [3:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic expect_settled(input string when);
    if (bias_error_pct > BiasLimit)
      fail($sformatf("bias error %0.3f %% %s", bias_error_pct, when));
    if (magnitude(if_cm_error_mv) > CommonModeLimit)
      fail($sformatf("IF common-mode error %0.3f mV %s", if_cm_error_mv, when));
  endtask

  task automatic expect_sleep(input string when);
    if ({bias_en, fast, if_en, ready} !== 4'b0000) fail({"outputs not low ", when});
  endtask

  // WAKE START
  always @(posedge en) wake_start = $realtime;
  always @(posedge rst_n) if (en) wake_start = $realtime;
  always @(negedge en) en_fall = $realtime;

  // WAKE ORDER
  always @(posedge bias_en) begin
    realtime latest;
    bias_rise = $realtime;
    unclamped = 1'b0;
    if ($realtime - wake_start < SyncFlops * Period) fail("bias_en early after en");
    // A rise of en in the tail waits for the bias cut.
    latest = wake_start + (SyncFlops + 1) * Period;
    if (bias_fall + Period > latest) latest = bias_fall + Period;
    if ($realtime > latest + Skew) fail("bias_en late after en");
  end

  always @(posedge fast) begin
    fast_rise = $realtime;
    if (magnitude(fast_rise - bias_rise) > Skew) fail("fast did not rise with bias_en");
  end

  always @(negedge fast)
    if (rst_n) begin
      #(Skew);
      if (bias_en === 1'b1 && !near($realtime - Skew - bias_rise, FastCycles))
        fail($sformatf("fast fell %0.1f ns after bias_en", $realtime - Skew - bias_rise));
    end

  always @(posedge if_en) begin
    if_rise = $realtime;
    unclamped = 1'b1;
    if (!near(if_rise - bias_rise, BiasCycles))
      fail($sformatf("if_en rose %0.1f ns after bias_en", if_rise - bias_rise));
  end

  always @(posedge ready) begin
    ready_rises++;
    if (!near($realtime - if_rise, ReadyCycles))
      fail($sformatf("ready rose %0.1f ns after if_en", $realtime - if_rise));
    if ($realtime - wake_start > ReadyLimit)
      fail($sformatf("ready %0.1f ns after en", $realtime - wake_start));
    if ($realtime - wake_start > worst_ready) worst_ready = $realtime - wake_start;
    expect_settled("at ready");
  end

  // SLEEP ORDER
  always @(negedge if_en) begin
    if_fall = $realtime;
    if (rst_n && $realtime - en_fall > (SyncFlops + 1) * Period + Skew)
      fail($sformatf("if_en fell %0.1f ns after en", $realtime - en_fall));
  end

  always @(negedge ready) begin
    ready_fall = $realtime;
    if (rst_n) begin
      #(Skew);
      if (if_en !== 1'b0 || magnitude(if_fall - ready_fall) > Skew)
        fail("ready and if_en did not fall in the same cycle");
    end
  end

  always @(negedge bias_en) begin
    bias_fall = $realtime;
    bias_falls++;
    if (rst_n) begin
      if (if_en !== 1'b0) fail("bias_en fell while the IF was unclamped");
      if (unclamped && !near($realtime - if_fall, TailCycles))
        fail($sformatf("bias_en fell %0.1f ns after if_en", $realtime - if_fall));
      if ($realtime - en_fall > (SyncFlops + 1 + TailCycles) * Period + Skew)
        fail($sformatf("bias_en fell %0.1f ns after en", $realtime - en_fall));
      #(Skew);
      if (fast !== 1'b0) fail("fast still high after the bias cut");
    end
  end

  // EVERY CYCLE
  always @(negedge clk_ref) begin
    if (unknown({bias_en, fast, if_en, ready})) fail("unknown output");
    if ((fast || if_en) && !bias_en) fail("fast or if_en high without bias_en");
    if (ready && !if_en) fail("ready high with the IF clamped");
    if (ready === 1'b1) expect_settled("while ready");
  end

  // CASES
  task automatic begin_case(input string name);
    case_name = name;
    case_failures = failures;
    worst_ready = 0;
    ready_rises = 0;
    bias_falls = 0;
  endtask

  task automatic end_case;
    if (worst_ready > 0)
      $display("case %s: %0d failures, latest ready %0.3f us after en", case_name,
               failures - case_failures, worst_ready / 1000.0);
    else $display("case %s: %0d failures", case_name, failures - case_failures);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk_ref);
  endtask

  // A seeded point inside the cycle, never on a clock edge
  task automatic at_phase;
    @(posedge clk_ref);
    #(0.25 * $dist_uniform(seed, 4, 120));
  endtask

  task automatic wake;
    at_phase;
    en = 1'b1;
    repeat (SyncFlops + 1 + BiasCycles + ReadyCycles + 10) begin
      @(negedge clk_ref);
      if (ready) break;
    end
    if (ready !== 1'b1) fail("no ready");
  endtask

  task automatic sleep;
    at_phase;
    en = 1'b0;
    cycles(ClockAfterEn + 2);
    expect_sleep("after sleep");
  endtask

  task automatic stop_clock;
    @(negedge clk_ref) clock_on = 1'b0;
  endtask

  // WATCHDOG
  initial begin
    #(1e6);
    fail("cases unfinished at 1 ms");
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    // RESET
    #(Period) clock_on = 1'b1;
    cycles(4);
    rst_n = 1'b1;
    cycles(4);
    expect_sleep("after reset");
    end_case;

    // WAKE AND SLEEP
    begin_case("wake_sleep");
    repeat (4) begin
      #(Idle);
      wake;
      cycles($dist_uniform(seed, 1, 40));
      sleep;
    end
    end_case;

    // EN PULSES SHORTER THAN THE BIAS WINDOW
    // The shortest may fall between two clock edges and never be seen.
    begin_case("short_pulse");
    foreach (pulses[i]) begin
      #(Idle);
      at_phase;
      en = 1'b1;
      #(pulses[i]) en = 1'b0;
      cycles(ClockAfterEn + 2);
      expect_sleep($sformatf("after a %0.1f ns pulse", pulses[i]));
    end
    if (ready_rises != 0) fail("ready after a short pulse");
    end_case;

    // EN BACK HIGH IN THE TAIL
    // en is low for one to three cycles, so it returns while the sleep order
    // runs. The bias must still be cut, and a fresh wake must follow.
    begin_case("tail_rewake");
    for (int low_cycles = 1; low_cycles <= 3; low_cycles++) begin
      #(Idle);
      wake;
      cycles(10);
      at_phase;
      en = 1'b0;
      bias_falls = 0;
      #(low_cycles * Period) en = 1'b1;
      repeat (SyncFlops + 1 + TailCycles + SyncFlops + 1 + BiasCycles + ReadyCycles + 10) begin
        @(negedge clk_ref);
        if (ready && bias_falls) break;
      end
      if (bias_falls != 1) fail($sformatf("%0d bias cuts with en low %0d cycles", bias_falls, low_cycles));
      if (ready !== 1'b1) fail("no ready after en came back");
      sleep;
    end
    end_case;

    // RESET WITH THE CLOCK STOPPED
    // Mid-wake (fast still high) and mid-active. The clock comes back with en
    // still high, so a fresh wake follows the release.
    begin_case("reset_stopped_clock");
    foreach (reset_cycles[i]) begin
      #(Idle);
      at_phase;
      en = 1'b1;
      cycles(SyncFlops + 1 + reset_cycles[i]);
      stop_clock;
      if (reset_cycles[i] < FastCycles ? !(bias_en && fast) : !ready)
        fail("not in the state to be reset");
      #(100) rst_n = 1'b0;
      #(Skew) expect_sleep("right after rst_n fell");
      #(500) expect_sleep("in reset");
      rst_n = 1'b1;
      clock_on = 1'b1;
      cycles(SyncFlops + 1 + BiasCycles + ReadyCycles + 2);
      if (ready !== 1'b1) fail("no ready after the release");
      sleep;
    end
    end_case;

    // CLOCK STOPPED AFTER SLEEP
    begin_case("clock_stop_sleep");
    repeat (3) begin
      #(Idle);
      wake;
      cycles(5);
      at_phase;
      en = 1'b0;
      repeat (ClockAfterEn) @(posedge clk_ref);
      stop_clock;
      #(2000) expect_sleep("with the clock stopped after sleep");
      clock_on = 1'b1;
      cycles(4);
    end
    end_case;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
