// ----------------------------------------------------------------------
// settle_model.va     settling model of the ring amplifier
// ----------------------------------------------------------------------

// The amplifier in phase 2 of its switched-capacitor stage: a slew-limited
// output current, an internal delay that with the load sets the damping,
// a static error on each side of the auto-zero level, and the supply
// current. bin/staramp views fits the parameters and writes this module
// with the fitted defaults into views/ringamp_settle.va.

`include "disciplines.vams"

module ringamp_settle(vdd, vss, in, out);
    inout vdd, vss, in, out;
    electrical vdd, vss, in, out, drive;

    // slewing
    parameter real islew_rise = 3.000e-04 from (0:inf);
    parameter real islew_fall = 3.000e-04 from (0:inf);

    // small signal
    parameter real gm     = 4.000e-03 from (0:inf);
    parameter real tdelay = 1.000e-09 from (0:inf);
    parameter real trip   = 5.000e-01 from (0:1);

    // static error, input-referred, at two output levels
    parameter real error_rise = 0.000e+00;
    parameter real error_fall = 0.000e+00;
    parameter real vout_rise  = 1.3;
    parameter real vout_fall  = 0.7;

    // supply
    parameter real idd = 0.000e+00 from [0:inf);

    real level, offset, error, islew, target, current;

    // The internal node carries the normalised drive of the output stage,
    // from -1 (sinking islew_fall) to +1 (sourcing islew_rise), on a
    // 1 fF capacitor so that its currents stay at circuit scale.
    analog begin
        level = trip * V(vdd, vss);

        // static error
        if (V(out, vss) > level)
            offset = error_rise * (V(out, vss) - level) / (vout_rise - level);
        else
            offset = error_fall * (V(out, vss) - level) / (vout_fall - level);
        error = V(in, vss) - level + offset;

        // delayed drive
        islew = error < 0 ? islew_rise : islew_fall;
        target = -tanh(gm * error / islew);
        I(drive, vss) <+ 1e-15 * (V(drive, vss) - target) / tdelay;
        I(drive, vss) <+ ddt(1e-15 * V(drive, vss));

        // output stage and supply
        current = V(drive, vss) > 0 ? islew_rise * V(drive, vss) : islew_fall * V(drive, vss);
        I(vdd, out) <+ (current > 0 ? current : 0);
        I(out, vss) <+ (current < 0 ? -current : 0);
        I(vdd, vss) <+ idd;
    end
endmodule
