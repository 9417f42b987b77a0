// Drives the real-number model with the chain's sources and writes its differential IF.
`timescale 1ps / 1fs

module kotrx_model_bench;

  localparam real Pi      = 3.14159265358979;
  localparam real StepPs  = 5.0;
  localparam real LoPeak  = 0.4;    // peak differential at the LO buffer input

  real    emf = 0.0, emf2 = 0.0, f_rf = 2.44e9, f_rf2 = 2.445e9, f_lo = 2.43e9, stop_ns = 300.0;
  integer every = 4;
  string  path = "if.txt";

  real    rf_emf = 0.0, lo_diff = 0.0, if_p, if_n, bias_error_pct, if_cm_error_mv;
  real    now;
  integer file, count = 0;

  kotrx_model #(
    .STEP_PS(StepPs),
    .START_ON(1'b1),
`include "params.svh"
  ) dut (
    .rf_emf(rf_emf), .lo_diff(lo_diff), .vdda(1.8),
    .bias_en(1'b1), .fast(1'b0), .if_en(1'b1),
    .if_p(if_p), .if_n(if_n), .bias_error_pct(bias_error_pct), .if_cm_error_mv(if_cm_error_mv)
  );

  // SOURCES
  // Inputs change half a step away from the model's own steps.
  initial begin
    void'($value$plusargs("emf=%f", emf));
    void'($value$plusargs("emf2=%f", emf2));
    void'($value$plusargs("frf=%f", f_rf));
    void'($value$plusargs("frf2=%f", f_rf2));
    void'($value$plusargs("flo=%f", f_lo));
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("every=%d", every));
    void'($value$plusargs("out=%s", path));
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(file, "time vif");

    #(StepPs / 2.0);
    while ($realtime < stop_ns * 1000.0 + StepPs) begin
      now     = $realtime * 1e-12;
      rf_emf  = emf * $sin(2.0 * Pi * f_rf * now) + emf2 * $sin(2.0 * Pi * f_rf2 * now);
      lo_diff = LoPeak * $sin(2.0 * Pi * f_lo * now);
      if (count % every == 0) $fdisplay(file, "%.6e %.9e", now, if_p - if_n);
      count = count + 1;
      #(StepPs);
    end
    $fclose(file);
    $finish;
  end

endmodule
