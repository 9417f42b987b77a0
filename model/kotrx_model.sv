// Real-number model of the kotrx receive front end, from the port to the IF and through wake-up.
`timescale 1ps / 1fs

module kotrx_model #(
  parameter real    STEP_PS          = 5.0,     // time step of the signal path
  parameter bit     START_ON         = 1'b0,    // bias settled at time zero, as after a wake-up

  // SIGNAL PATH
  parameter real    LNA_GAIN         = 5.8,     // lna_out over the incident port voltage, at 2.44 GHz
  parameter real    LNA_F0_HZ        = 2.44e9,  // centre of the port-to-lna_out band
  parameter real    LNA_Q            = 3.0,
  parameter real    LNA_IIP3_V       = 0.30,    // peak, incident port voltage
  parameter real    BALUN_GAIN       = 1.6,     // differential out over lna_out
  parameter real    BALUN_IIP3_V     = 0.60,    // peak, at lna_out
  parameter real    MIXER_GAIN       = 2.0,     // IF over differential RF, at MIXER_GAIN_IF_HZ
  parameter real    MIXER_GAIN_IF_HZ = 10e6,
  parameter real    MIXER_IIP3_V     = 0.80,    // peak differential, at the mixer input
  parameter real    IF_POLE_HZ       = 70e6,
  parameter real    NF_DB            = 6.3,     // DSB, referred to the 50 ohm port
  parameter real    SUPPLY_TO_IF     = 0.003,   // differential IF over vdda ripple
  parameter integer SEED             = 1,

  // WAKE-UP
  parameter real    IF_DROP_V        = 0.35,    // IF load drop at the final mixer current
  // Each block's current starts after its delay and then settles with its time constant,
  // both counted from the release of the reference.
  parameter real    DELAY_REF_NS     = 0.0,
  parameter real    TAU_REF_NS       = 10.0,
  parameter real    DELAY_LNA_NS     = 150.0,
  parameter real    TAU_FAST_NS      = 50.0,    // LNA, gate resistor bypassed
  parameter real    TAU_LNA_NS       = 300.0,   // LNA, gate through its bias resistor
  parameter real    DELAY_BALUN_NS   = 150.0,
  parameter real    TAU_BALUN_NS     = 50.0,
  parameter real    DELAY_MIXER_NS   = 50.0,
  parameter real    TAU_MIXER_NS     = 30.0,
  parameter real    DELAY_LOBUF_NS   = 0.0,
  parameter real    TAU_LOBUF_NS     = 15.0,
  parameter real    TAU_SLEEP_NS     = 20.0,
  parameter real    TAU_CLAMP_NS     = 1.0
) (
  input  real  rf_emf,          // source EMF behind the 50 ohm port
  input  real  lo_diff,         // lo_p - lo_n at the LO buffer input
  input  real  vdda,
  input  logic bias_en,
  input  logic fast,
  input  logic if_en,
  output real  if_p,
  output real  if_n,
  output real  bias_error_pct,  // worst block current against its final value
  output real  if_cm_error_mv   // IF common mode against its final value
);

  localparam real Pi        = 3.14159265358979;
  localparam real Boltzmann = 1.380649e-23;
  localparam real Dt        = STEP_PS * 1e-12;
  localparam real Fs        = 1.0 / Dt;

  // Input noise: the whole DSB noise of the port, kT0*R*F in incident volts, over the
  // sampled band. Both sidebands are converted, as in the estimate that sets NF_DB.
  localparam real NoiseRms  = $sqrt(10.0 ** (NF_DB / 10.0) * Boltzmann * 290.0 * 50.0 * Fs / 2.0);

  // LNA band, a bilinear band-pass of unit peak gain
  localparam real Warp      = $tan(Pi * LNA_F0_HZ / Fs);
  localparam real Norm      = 1.0 / (1.0 + Warp / LNA_Q + Warp * Warp);
  localparam real Bp0       = Warp / LNA_Q * Norm;
  localparam real Bp1       = 2.0 * (Warp * Warp - 1.0) * Norm;
  localparam real Bp2       = (1.0 - Warp / LNA_Q + Warp * Warp) * Norm;

  // IF pole, with the mixer gain taken back to DC
  localparam real IfDecay   = $exp(-2.0 * Pi * IF_POLE_HZ * Dt);
  localparam real MixerDc   = MIXER_GAIN * $sqrt(1.0 + (MIXER_GAIN_IF_HZ / IF_POLE_HZ) ** 2);

  // COMPRESSION
  // A third-order term that gives the block's IIP3 (peak input amplitude), held flat beyond
  // the peak of the cubic at half the IIP3 amplitude.
  function automatic real compress(input real x, input real iip3);
    real knee;
    knee = iip3 / 2.0;
    if (x > knee) return iip3 / 3.0;
    if (x < -knee) return -iip3 / 3.0;
    return x - 4.0 / (3.0 * iip3 * iip3) * x * x * x;
  endfunction

  function automatic real settle(input real value, input real target, input real tau_ns);
    return target + (value - target) * $exp(-Dt / (tau_ns * 1e-9));
  endfunction

  function automatic real root(input real current);
    return current > 0.0 ? $sqrt(current) : 0.0;
  endfunction

  // STATE
  real    i_ref = START_ON, i_lna = START_ON, i_balun = START_ON, i_mixer = START_ON, i_lobuf = START_ON;
  real    lna_x1 = 0.0, lna_x2 = 0.0, lna_y1 = 0.0, lna_y2 = 0.0;
  real    if_diff = 0.0, clamped = 0.0, supply_mean = 0.0;
  real    awake_ns = START_ON ? 1.0e6 : 0.0;
  real    port, lna_out, balun_out, mixer_out;
  integer seed = SEED;
  logic   started = 1'b0;

  always #(STEP_PS) begin
    // BIAS
    // Currents in units of their final values; gm follows the square root of the current.
    awake_ns = bias_en ? awake_ns + STEP_PS / 1000.0 : 0.0;
    if (bias_en) begin
      i_ref   = settle(i_ref, awake_ns > DELAY_REF_NS, TAU_REF_NS);
      i_lna   = settle(i_lna, awake_ns > DELAY_LNA_NS, fast ? TAU_FAST_NS : TAU_LNA_NS);
      i_balun = settle(i_balun, awake_ns > DELAY_BALUN_NS, TAU_BALUN_NS);
      i_mixer = settle(i_mixer, awake_ns > DELAY_MIXER_NS, TAU_MIXER_NS);
      i_lobuf = settle(i_lobuf, awake_ns > DELAY_LOBUF_NS, TAU_LOBUF_NS);
    end else begin
      i_ref   = settle(i_ref, 0.0, TAU_SLEEP_NS);
      i_lna   = settle(i_lna, 0.0, TAU_SLEEP_NS);
      i_balun = settle(i_balun, 0.0, TAU_SLEEP_NS);
      i_mixer = settle(i_mixer, 0.0, TAU_SLEEP_NS);
      i_lobuf = settle(i_lobuf, 0.0, TAU_SLEEP_NS);
    end

    // LNA
    port    = compress(rf_emf / 2.0 + NoiseRms * $dist_normal(seed, 0, 1000000) / 1.0e6, LNA_IIP3_V);
    lna_out = Bp0 * (port - lna_x2) - Bp1 * lna_y1 - Bp2 * lna_y2;
    lna_x2  = lna_x1;
    lna_x1  = port;
    lna_y2  = lna_y1;
    lna_y1  = lna_out;
    lna_out = LNA_GAIN * root(i_lna) * lna_out;

    // BALUN
    balun_out = BALUN_GAIN * root(i_balun) * compress(lna_out, BALUN_IIP3_V);

    // MIXER
    // Switching by the sign of the LO gives 2/pi of the RF at the IF, so pi/2 restores the gain.
    mixer_out = Pi / 2.0 * MixerDc * root(i_mixer) * (i_lobuf > 0.5 ? 1.0 : i_lobuf / 0.5)
                * (lo_diff > 0.0 ? 1.0 : lo_diff < 0.0 ? -1.0 : 0.0)
                * compress(balun_out, MIXER_IIP3_V);
    if_diff   = IfDecay * if_diff + (1.0 - IfDecay) * mixer_out;

    // SUPPLY COUPLING
    // The mean follows the supply over a microsecond, so ripple above 1 MHz reaches the IF.
    if (!started) supply_mean = vdda;
    supply_mean = settle(supply_mean, vdda, 1000.0);
    started = 1'b1;

    // IF CLAMP
    clamped = if_en ? if_diff + SUPPLY_TO_IF * (vdda - supply_mean)
                    : settle(clamped, 0.0, TAU_CLAMP_NS);

    // OUTPUTS
    if_p           = vdda - IF_DROP_V * i_mixer + clamped / 2.0;
    if_n           = vdda - IF_DROP_V * i_mixer - clamped / 2.0;
    bias_error_pct = 100.0 * max_error(i_ref, i_lna, i_balun, i_mixer, i_lobuf);
    if_cm_error_mv = 1000.0 * IF_DROP_V * error(i_mixer);
  end

  function automatic real error(input real current);
    return current > 1.0 ? current - 1.0 : 1.0 - current;
  endfunction

  function automatic real max_error(input real a, input real b, input real c, input real d, input real e);
    real worst;
    worst = error(a);
    if (error(b) > worst) worst = error(b);
    if (error(c) > worst) worst = error(c);
    if (error(d) > worst) worst = error(d);
    if (error(e) > worst) worst = error(e);
    return worst;
  endfunction

endmodule
