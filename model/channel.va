// Behavioural model of the retuned-shaper channel, same pins as spice/channel.spice.
// Parameters default to the tt block runs; benches/model.py fits them at each corner.
`include "constants.vams"
`include "disciplines.vams"

module channel(in, strobe, vinj, hg, trim0, trim1, trim2, trim3, ibias, out, vdd, vss);
    inout in, strobe, vinj, hg, trim0, trim1, trim2, trim3, ibias, out, vdd, vss;
    electrical in, strobe, vinj, hg, trim0, trim1, trim2, trim3, ibias, out, vdd, vss;

    // state: charge on Cf (fC), held leakage, recovered loss, CSA step, CR, RC, amplifier lag
    electrical charge, held, deficit, csa, cr, rc, lag;
    // input-referred series noise voltage
    electrical series;

    // charge gain of the CSA, V per fC, at each gain
    parameter real gain_hg = 9.5e-3 from (0:inf);
    parameter real gain_lg = 1.9e-3 from (0:inf);
    // CSA rise, the share of the step lost into the shaper's input and its recovery, and the decay
    parameter real rise_hg = 45e-9 from (0:inf);
    parameter real rise_lg = 45e-9 from (0:inf);
    parameter real loss_hg = 0.09 from [0:1);
    parameter real loss_lg = 0.02 from [0:1);
    parameter real recover_hg = 1e-6 from (0:inf);
    parameter real recover_lg = 1.5e-6 from (0:inf);
    // compression of the CSA step and of the shaper output, per volt of step or pulse
    parameter real compress_hg = 0;
    parameter real compress_lg = 0;
    parameter real shaper_compress = 0;
    parameter real decay_hg = 200e-6 from (0:inf);
    parameter real decay_lg = 100e-6 from (0:inf);
    // held mirror: integrates the CSA offset so that DC leakage leaves no offset
    parameter real hold_time = 2e-3 from (0:inf);
    parameter real input_vsg = 0.45;
    parameter real input_gm = 10e-3 from (0:inf);

    // shaper: CR-RC time constant per trim bit, gain, amplifier lag, baseline
    parameter real tau0 = 0.55e-6 from (0:inf);
    parameter real tau_bit0 = 0.04e-6;
    parameter real tau_bit1 = 0.08e-6;
    parameter real tau_bit2 = 0.16e-6;
    parameter real tau_bit3 = 0.32e-6;
    parameter real shaper_gain = 5.4 from (0:inf);
    parameter real gain_bit0 = 0;
    parameter real gain_bit1 = 0;
    parameter real gain_bit2 = 0;
    parameter real gain_bit3 = 0;
    parameter real shaper_lag = 20e-9 from (0:inf);
    parameter real baseline = 0.42;
    // full-scale clipping: out stays between these margins from the rails
    parameter real floor_margin = 0.05 from [0:inf);
    parameter real top_margin = 0.25 from [0:inf);
    parameter real clip_width = 0.02 from (0:inf);

    // test injection
    parameter real cinj = 150e-15 from [0:inf);
    // noise at the input: series white (V^2/Hz), series flicker (V^2 at 1 Hz), parallel white (A^2/Hz)
    parameter real series_white = 1e-17 from [0:inf);
    parameter real series_flicker = 1e-12 from [0:inf);
    parameter real parallel_white = 1e-28 from [0:inf);

    // supply current and reference input
    parameter real supply_current = 186e-6 from [0:inf);
    parameter real ibias_resistance = 60e3 from (0:inf);
    parameter real output_resistance = 100 from (0:inf);

    real supply, high, tau, stage_gain, gain, rise, loss, recover, compress, decay, strobe_on;
    real step;
    real ideal, top, bottom, shaped, excess;

    analog begin
        supply = V(vdd, vss);

        // pins read as levels
        high = 0.5 * (1 + tanh((V(hg, vss) - 0.5 * supply) / 0.02));
        strobe_on = 0.5 * (1 + tanh((V(strobe, vss) - 0.5 * supply) / 0.02));
        tau = tau0;
        stage_gain = shaper_gain;
        if (V(trim0, vss) > 0.5 * supply) begin
            tau = tau + tau_bit0;
            stage_gain = stage_gain + gain_bit0;
        end
        if (V(trim1, vss) > 0.5 * supply) begin
            tau = tau + tau_bit1;
            stage_gain = stage_gain + gain_bit1;
        end
        if (V(trim2, vss) > 0.5 * supply) begin
            tau = tau + tau_bit2;
            stage_gain = stage_gain + gain_bit2;
        end
        if (V(trim3, vss) > 0.5 * supply) begin
            tau = tau + tau_bit3;
            stage_gain = stage_gain + gain_bit3;
        end
        gain = high * gain_hg + (1 - high) * gain_lg;
        rise = high * rise_hg + (1 - high) * rise_lg;
        loss = high * loss_hg + (1 - high) * loss_lg;
        recover = high * recover_hg + (1 - high) * recover_lg;
        compress = high * compress_hg + (1 - high) * compress_lg;
        decay = high * decay_hg + (1 - high) * decay_lg;

        // series noise source
        I(series) <+ V(series);
        I(series) <+ white_noise(series_white, "series_white");
        I(series) <+ flicker_noise(series_flicker, 1, "series_flicker");

        // virtual ground one input Vsg under the supply, and the injection capacitor
        I(in, vss) <+ input_gm * (V(in, vss) - (supply - input_vsg) - V(series));
        I(vss, in) <+ cinj * ddt(V(vinj, vss) * strobe_on);

        // charge on Cf: tau_k dq/dt + q = tau_k i_in - held, in fC
        I(charge) <+ V(charge) + V(held);
        I(charge) <+ -decay * 1e15 * input_gm * (V(in, vss) - (supply - input_vsg) - V(series));
        I(charge) <+ ddt(decay * V(charge));
        I(charge) <+ white_noise(parallel_white * pow(decay * 1e15, 2), "parallel_white");
        I(held) <+ ddt(hold_time * V(held)) - V(charge);

        // CSA output step, falling with charge, short by the share that the shaper's input draws
        // until its coupling capacitor has charged; the series noise is amplified by (Cd + Cf) / Cf
        I(deficit) <+ V(deficit) + ddt(recover * V(deficit)) - ddt(recover * V(charge));
        step = gain * (V(charge) - loss * V(deficit));
        I(csa) <+ V(csa) + step * (1 - compress * step) - V(series) + ddt(rise * V(csa));

        // CR-RC and the amplifier lag; the shaper inverts
        I(cr) <+ V(cr) + ddt(tau * V(cr)) - ddt(tau * V(csa));
        I(rc) <+ V(rc) + ddt(tau * V(rc)) - V(cr);
        I(lag) <+ V(lag) + ddt(shaper_lag * V(lag)) + stage_gain * V(rc);

        // baseline and full-scale clipping, smooth at both rails
        ideal = baseline + V(lag) * (1 - shaper_compress * V(lag));
        top = supply - top_margin;
        bottom = floor_margin;
        // softplus written so that a far-off value cannot overflow exp()
        excess = (top - ideal) / clip_width;
        if (excess > 40)
            shaped = ideal;
        else
            shaped = top - clip_width * ln(1 + exp(excess));
        excess = (shaped - bottom) / clip_width;
        if (excess < 40)
            shaped = bottom + clip_width * ln(1 + exp(excess));
        I(out, vss) <+ (V(out, vss) - shaped) / output_resistance;

        // supply and reference
        I(vdd, vss) <+ supply_current;
        I(ibias, vss) <+ V(ibias, vss) / ibias_resistance;
    end
endmodule
