// Reference buffer, real-number model
`timescale 1ns / 1ps

module refbuf_model #(
    // Defaults are the typical corner's fit; model/params holds one set a corner

    // Outer loop: dominant pole, GBW = gm1 / Cm
    parameter real gbw_hz = 176e3,

    // Local loop at the fitted load: unity-gain frequency, K = P1 / ugb, and the active zero's doublet
    parameter real cl_fit = 10e-9,
    parameter real lfl_ugb_hz = 500e3,
    parameter real lfl_k = 16.5,
    parameter real doublet_pole_hz = 99.6e3,
    parameter real doublet_zero_hz = 318e3,

    // Input path outside the local loop: a lead and a double pole
    parameter real input_zero_hz = 200e3,
    parameter real input_pole_hz = 252e3,
    parameter real input_lag_hz = 2.8e6,

    // Cm over the capacitance of the first stage's output node
    parameter real cm_ratio = 2.42,

    // Class-A output in square law: source from the first stage's output, sink from the second stage
    parameter real iq = 99.5e-6,
    parameter real v_source = 0.491,
    parameter real i_sink_max = 3.93e-3,

    // First-stage output swing and slew, as drive (volts below its quiescent level)
    parameter real drive_max = 0.652,
    parameter real drive_min = -0.239,
    parameter real drive_collapse = 0.396,
    parameter real slew_up = 344e3,
    parameter real slew_down = 749e3,
    parameter real slew_collapsed = 73.8e3,

    // Load
    parameter real cload = 10e-9,
    parameter real esr = 50e-3,

    // Integration step in ns
    parameter real step_ns = 1.0
) (
    input real vin,
    input real iload,  // drawn from vout, as a comparator's kickback
    output real vout
);
  localparam real pi = 3.14159265358979;
  localparam real dt = step_ns * 1e-9;

  // Local loop L(s) = w0 / s * (1 + s/wz) / (1 + s/wp) / (1 + s/p1) at cl_fit, |L(j ugb)| = 1
  localparam real wg = 2 * pi * gbw_hz;
  localparam real wu = 2 * pi * lfl_ugb_hz;
  localparam real wp = 2 * pi * doublet_pole_hz;
  localparam real wz = 2 * pi * doublet_zero_hz;
  localparam real p1 = lfl_k * wu;
  localparam real wa = 2 * pi * input_zero_hz;
  localparam real wb = 2 * pi * input_pole_hz;
  localparam real wq = 2 * pi * input_lag_hz;
  localparam real doublet_gain = $sqrt((1 + (wu / wz) ** 2) / (1 + (wu / wp) ** 2));
  localparam real w0 = wu * $sqrt(1 + 1 / lfl_k ** 2) / doublet_gain;

  // Loop transconductance, fixed by the circuit, so the local loop scales as 1 / cload
  localparam real g_loop = w0 * cl_fit / cm_ratio;
  localparam real g_source = 2 * iq / v_source;
  localparam real g_sink = g_loop - g_source;
  localparam real v_sink = 2 * iq / g_sink;

  // Second stage range: the sink device from off to its largest current
  localparam real hold_max = v_sink;
  localparam real hold_min = v_sink * (1 - $sqrt(i_sink_max / iq));

  real lead, lag1, lag2, error;
  real drive, hold, stage2, vcap, dvout, rate, swing, i_source, i_sink, i_out, next;
  bit started = 0;

  function automatic real clamp(input real x, input real lo, input real hi);
    clamp = x < lo ? lo : (x > hi ? hi : x);
  endfunction

  initial begin
    if (g_sink <= 0) $fatal(1, "refbuf_model: source gm %g is not below the loop transconductance %g", g_source, g_loop);
    if (doublet_pole_hz <= 0 || doublet_zero_hz <= 0 || lfl_k <= 0 || gbw_hz <= 0 || cm_ratio <= 0 ||
        input_zero_hz <= 0 || input_pole_hz <= 0 || input_lag_hz <= 0)
      $fatal(1, "refbuf_model: frequencies, K and cm_ratio must be positive");

    // Explicit steps stay accurate only well below each pole
    if ((p1 > wq ? p1 : wq) * dt > 0.2 || w0 * cl_fit / cload * dt > 0.2)
      $fatal(1, "refbuf_model: step_ns %g is too coarse for the fastest pole", step_ns);
    lead = 0;
    lag1 = 0;
    lag2 = 0;
    drive = 0;
    hold = 0;
    stage2 = 0;
    dvout = 0;
    vout = 0;
  end

  always #(step_ns) begin
    // Start settled at the input
    if (!started) begin
      vcap = vin;
      vout = vin;
      started = 1;
    end

    // Input path: lead, then the double pole
    lead = lead + wb * ((vin - vout) - lead) * dt;
    lag1 = lag1 + wq * (wb / wa * (vin - vout) + (1 - wb / wa) * lead - lag1) * dt;
    lag2 = lag2 + wq * (lag1 - lag2) * dt;
    error = lag2;

    // First stage into its output node; Cm's current returns through the current buffer
    swing = error > 0 ? slew_up : slew_down;
    rate = swing * $tanh(cm_ratio * wg * error / swing) - cm_ratio * dvout;

    // Past the collapse level the current buffer is in triode and Cm loads the node directly
    if (drive > drive_collapse) rate = clamp(rate, -slew_collapsed, slew_collapsed);
    else rate = clamp(rate, -slew_down, slew_up);
    drive = clamp(drive + rate * dt, drive_min, drive_max);

    // Second stage: doublet held within its linear range, then P1
    hold = clamp(hold + wp * (drive - hold) * dt, hold_min, hold_max);
    stage2 = stage2 + p1 * (wp / wz * drive + (1 - wp / wz) * hold - stage2) * dt;

    // Output devices
    i_source = drive > -v_source ? iq * (1 + drive / v_source) ** 2 : 0;
    i_sink = stage2 < v_sink ? clamp(iq * (1 - stage2 / v_sink) ** 2, 0, i_sink_max) : 0;
    i_out = i_source - i_sink - iload;

    // Load capacitance and its ESR
    vcap = vcap + i_out / cload * dt;
    next = vcap + esr * i_out;
    dvout = (next - vout) / dt;
    vout = next;
  end
endmodule
