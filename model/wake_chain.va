`include "disciplines.vams"
`include "constants.vams"

// smooth step from 0 to 1 as x passes 0, over about +/- 2 width
`define STEP(x, width) (0.5 * (1.0 + tanh((x) / (width))))

// carrier amplifier: a band-pass gain per range and the input noise
module carrier_amp_model(vdda, vss, inp, inn, range, outp, outn);
  inout vdda, vss, inp, inn, range, outp, outn;
  electrical vdda, vss, inp, inn, range, outp, outn;
  electrical noisy, low, pole1, pole2;

  parameter real gain_high_db = 29.0;
  parameter real gain_low_db = 9.5;
  parameter real corner_low_high = 1e3 from (0:inf);
  parameter real corner_low_low = 1e3 from (0:inf);
  parameter real corner_high_high = 300e3 from (0:inf);
  parameter real corner_high_low = 300e3 from (0:inf);
  parameter real noise_density = 244e-9 from [0:inf);
  parameter real common_mode = 0.75;
  parameter real range_width = 0.02 from (0:inf);

  real high, gain, tau_low, tau_high;

  analog begin
    // RANGE high selects the high range
    high = `STEP(V(range, vss) - 0.5 * V(vdda, vss), range_width);
    gain = pow(10.0, (high * gain_high_db + (1.0 - high) * gain_low_db) / 20.0);
    tau_low = 1.0 / (`M_TWO_PI * (high * corner_low_high + (1.0 - high) * corner_low_low));
    tau_high = 1.0 / (`M_TWO_PI * (high * corner_high_high + (1.0 - high) * corner_high_low));

    // input-referred noise, silent in a transient
    V(noisy) <+ V(inp, inn) + white_noise(noise_density * noise_density, "input");

    // high-pass corner, then two equal poles, one for each stage
    I(low) <+ V(low) - V(noisy);
    I(low) <+ tau_low * ddt(V(low));
    I(pole1) <+ V(pole1) - gain * (V(noisy) - V(low));
    I(pole1) <+ tau_high * ddt(V(pole1));
    I(pole2) <+ V(pole2) - V(pole1);
    I(pole2) <+ tau_high * ddt(V(pole2));

    V(outp, vss) <+ common_mode + 0.5 * V(pole2);
    V(outn, vss) <+ common_mode - 0.5 * V(pole2);
  end
endmodule

// envelope detector: carrier amplitude, its conversion to ENV - REF, and the charge and discharge lag
// The conversion is fitted against the amplitude that the linear amplifier model gives, so it also
// holds the large-signal expansion of the transistor amplifier.
module envelope_detector_model(vss, inp, inn, env, ref);
  inout vss, inp, inn, env, ref;
  electrical vss, inp, inn, env, ref;
  electrical mean1, mean2, level;

  parameter real ref_level = 0.28;
  parameter real conversion_square = 2.0;
  parameter real conversion_cube = 0.0;
  parameter real conversion_fourth = 0.0;
  parameter real amplitude_top = 0.2 from (0:inf);
  parameter real tau_charge = 10e-6 from (0:inf);
  parameter real tau_discharge = 30e-6 from (0:inf);
  parameter real tau_amplitude = 3e-6 from (0:inf);
  parameter real rectifier_floor = 0.1e-3 from (0:inf);
  parameter real switch_width = 0.1e-3 from (0:inf);

  real rectified, amplitude, target, top_level, top_slope, rising;

  analog begin
    // amplitude as pi/2 times the mean of the rectified carrier, through two equal poles
    rectified = sqrt(V(inp, inn) * V(inp, inn) + rectifier_floor * rectifier_floor) - rectifier_floor;
    I(mean1) <+ V(mean1) - `M_PI / 2.0 * rectified;
    I(mean1) <+ tau_amplitude * ddt(V(mean1));
    I(mean2) <+ V(mean2) - V(mean1);
    I(mean2) <+ tau_amplitude * ddt(V(mean2));
    amplitude = V(mean2);

    // polynomial over the fitted amplitudes, its tangent above them
    if (amplitude < amplitude_top)
      target = amplitude * amplitude * (conversion_square + conversion_cube * amplitude + conversion_fourth * amplitude * amplitude);
    else begin
      top_level = amplitude_top * amplitude_top * (conversion_square + conversion_cube * amplitude_top
                  + conversion_fourth * amplitude_top * amplitude_top);
      top_slope = amplitude_top * (2.0 * conversion_square + 3.0 * conversion_cube * amplitude_top
                  + 4.0 * conversion_fourth * amplitude_top * amplitude_top);
      target = top_level + top_slope * (amplitude - amplitude_top);
    end

    // the rate, not the time constant, switches, which keeps the step smooth for the solver
    rising = `STEP(target - V(level), switch_width);
    I(level) <+ (V(level) - target) * (rising / tau_charge + (1.0 - rising) / tau_discharge);
    I(level) <+ ddt(V(level));

    V(ref, vss) <+ ref_level;
    V(env, ref) <+ V(level);
  end
endmodule

// slicer: threshold REF + delta + k avg(ENV - REF), tail cut from the held peak, smooth comparator
module slicer_model(vdda, vss, env, ref, slice);
  inout vdda, vss, env, ref, slice;
  electrical vdda, vss, env, ref, slice;
  electrical average, peak, decided;

  parameter real delta = 4e-3;
  parameter real k = 0.25 from [0:1);
  parameter real average_offset = 0.0;
  parameter real tau_average = 2e-3 from (0:inf);
  parameter real comparator_width = 0.2e-3 from (0:inf);
  parameter real cut_step = 15e-3 from (0:inf);
  parameter real cut_width = 1e-3 from (0:inf);
  parameter real charge_rate = 2.5e3 from (0:inf);
  parameter real release_rate = 70 from (0:inf);
  parameter real peak_width = 0.5e-3 from (0:inf);
  parameter real tau_rise = 30e-6 from (0:inf);
  parameter real tau_fall = 60e-6 from (0:inf);
  parameter real switch_width = 0.01 from (0:inf);

  real step, excess, charging, decision, rising;

  analog begin
    step = V(env, ref);

    // averaging ladder, relative to REF
    I(average) <+ V(average) - k * step - average_offset;
    I(average) <+ tau_average * ddt(V(average));

    // peak hold: charged at a limited rate while ENV is above it, released at a constant rate
    excess = step - V(peak);
    charging = `STEP(excess, peak_width);
    I(peak) <+ -(charging * charge_rate * tanh(excess / peak_width) - (1.0 - charging) * release_rate);
    I(peak) <+ ddt(V(peak));

    // comparator, cut while ENV lies cut_step below the peak
    decision = `STEP(step - delta - V(average), comparator_width) * `STEP(step - V(peak) + cut_step, cut_width);

    // output lag, rise and fall apart
    rising = `STEP(decision - V(decided), switch_width);
    I(decided) <+ (V(decided) - decision) * (rising / tau_rise + (1.0 - rising) / tau_fall);
    I(decided) <+ ddt(V(decided));

    V(slice, vss) <+ V(decided) * V(vdda, vss);
  end
endmodule

// carrier amplifier at baseband: the complex amplitude of OUTP - OUTN against that of INP - INN
// (in phase on the I pins, in quadrature on the Q pins). The two poles are the band-pass's poles
// shifted by the carrier, and the high-pass corner, far below it, is its constant value there.
module carrier_amp_envelope(vdda, vss, ini, inq, range, outi, outq);
  inout vdda, vss, ini, inq, range, outi, outq;
  electrical vdda, vss, ini, inq, range, outi, outq;
  electrical pole1i, pole1q, pole2i, pole2q;

  parameter real gain_high_db = 29.0;
  parameter real gain_low_db = 9.5;
  parameter real corner_low_high = 1e3 from (0:inf);
  parameter real corner_low_low = 1e3 from (0:inf);
  parameter real corner_high_high = 300e3 from (0:inf);
  parameter real corner_high_low = 300e3 from (0:inf);
  parameter real carrier = 125e3 from (0:inf);
  parameter real range_width = 0.02 from (0:inf);

  real high, gain, ratio_low, pass_i, pass_q, tau_high, turn, drive_i, drive_q;

  analog begin
    high = `STEP(V(range, vss) - 0.5 * V(vdda, vss), range_width);
    gain = pow(10.0, (high * gain_high_db + (1.0 - high) * gain_low_db) / 20.0);
    ratio_low = (high * corner_low_high + (1.0 - high) * corner_low_low) / carrier;
    tau_high = 1.0 / (`M_TWO_PI * (high * corner_high_high + (1.0 - high) * corner_high_low));
    turn = `M_TWO_PI * carrier * tau_high;

    // high-pass at the carrier, j f / (j f + fL)
    pass_i = gain / (1.0 + ratio_low * ratio_low);
    pass_q = gain * ratio_low / (1.0 + ratio_low * ratio_low);
    drive_i = pass_i * V(ini, vss) - pass_q * V(inq, vss);
    drive_q = pass_q * V(ini, vss) + pass_i * V(inq, vss);

    // tau dy/dt = u - y - j w tau y, once for each pole
    I(pole1i) <+ V(pole1i) - drive_i - turn * V(pole1q);
    I(pole1i) <+ tau_high * ddt(V(pole1i));
    I(pole1q) <+ V(pole1q) - drive_q + turn * V(pole1i);
    I(pole1q) <+ tau_high * ddt(V(pole1q));
    I(pole2i) <+ V(pole2i) - V(pole1i) - turn * V(pole2q);
    I(pole2i) <+ tau_high * ddt(V(pole2i));
    I(pole2q) <+ V(pole2q) - V(pole1q) + turn * V(pole2i);
    I(pole2q) <+ tau_high * ddt(V(pole2q));

    V(outi, vss) <+ V(pole2i);
    V(outq, vss) <+ V(pole2q);
  end
endmodule

// envelope detector driven by the complex amplitude of its input; the rest as envelope_detector_model
module envelope_detector_envelope(vss, ini, inq, env, ref);
  inout vss, ini, inq, env, ref;
  electrical vss, ini, inq, env, ref;
  electrical mean1, mean2, level;

  parameter real ref_level = 0.28;
  parameter real conversion_square = 2.0;
  parameter real conversion_cube = 0.0;
  parameter real conversion_fourth = 0.0;
  parameter real amplitude_top = 0.2 from (0:inf);
  parameter real tau_charge = 10e-6 from (0:inf);
  parameter real tau_discharge = 30e-6 from (0:inf);
  parameter real tau_amplitude = 3e-6 from (0:inf);
  parameter real rectifier_floor = 0.1e-3 from (0:inf);
  parameter real switch_width = 0.1e-3 from (0:inf);

  real magnitude, amplitude, target, top_level, top_slope, rising;

  analog begin
    // magnitude of the complex amplitude, through the same two poles as the rectified mean
    magnitude = sqrt(V(ini, vss) * V(ini, vss) + V(inq, vss) * V(inq, vss) + rectifier_floor * rectifier_floor)
                - rectifier_floor;
    I(mean1) <+ V(mean1) - magnitude;
    I(mean1) <+ tau_amplitude * ddt(V(mean1));
    I(mean2) <+ V(mean2) - V(mean1);
    I(mean2) <+ tau_amplitude * ddt(V(mean2));
    amplitude = V(mean2);

    if (amplitude < amplitude_top)
      target = amplitude * amplitude * (conversion_square + conversion_cube * amplitude + conversion_fourth * amplitude * amplitude);
    else begin
      top_level = amplitude_top * amplitude_top * (conversion_square + conversion_cube * amplitude_top
                  + conversion_fourth * amplitude_top * amplitude_top);
      top_slope = amplitude_top * (2.0 * conversion_square + 3.0 * conversion_cube * amplitude_top
                  + 4.0 * conversion_fourth * amplitude_top * amplitude_top);
      target = top_level + top_slope * (amplitude - amplitude_top);
    end

    rising = `STEP(target - V(level), switch_width);
    I(level) <+ (V(level) - target) * (rising / tau_charge + (1.0 - rising) / tau_discharge);
    I(level) <+ ddt(V(level));

    V(ref, vss) <+ ref_level;
    V(env, ref) <+ V(level);
  end
endmodule
