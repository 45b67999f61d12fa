// Column buffer behaviour model

`include "constants.vams"
`include "disciplines.vams"

module colbuf(VDD, VSS, IBIAS, IN, OUT, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5);
    inout VDD, VSS, IBIAS, IN, OUT, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;
    electrical VDD, VSS, IBIAS, IN, OUT, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;

    // Gate-source voltages of MP and MN above their thresholds
    electrical GP, GN;

    // Depth to which the sink side's fold node has been pulled, in volts
    electrical FOLD;

    // Output slope in volts per microsecond, a node of its own so that the
    // simulator solves it at the scale of the other nodes
    electrical SLOPE;



    // Offset and trim, input-referred
    parameter real centre = 0.0;
    parameter real bit0 = 0.9e-3;
    parameter real bit1 = 1.8e-3;
    parameter real bit2 = 3.6e-3;
    parameter real bit3 = 7.2e-3;
    parameter real bit4 = 14.4e-3;
    parameter real bit5 = 28.8e-3;
    parameter real level_slope = 0.0;
    parameter real level_curve = 0.0;

    // Dead-zone width between the two edges, negative where they overlap
    parameter real zone = 0.0;

    // Comparator drive, referred to the output current
    parameter real source_pair = 1.3e-3 from (0:inf);
    parameter real source_span = 0.05 from (0:inf);
    parameter real source_rest = 0.0;
    parameter real sink_pair = 1.0e-3 from (0:inf);
    parameter real sink_span = 0.05 from (0:inf);
    parameter real sink_rest = 0.0;

    // Current-limited shunts beside the mirror diodes
    parameter real source_shunt = 5.0 from [0:inf);
    parameter real source_shunt_limit = 15e-6 from (0:inf);
    parameter real sink_shunt = 5.0 from [0:inf);
    parameter real sink_shunt_limit = 15e-6 from (0:inf);

    // Boost from IN at large steps
    parameter real source_boost = 0.0 from [0:inf);
    parameter real source_boost_on = 1.2;
    parameter real sink_boost = 0.0 from [0:inf);
    parameter real sink_boost_on = 1.2;
    parameter real boost_width = 0.1 from (0:inf);

    // Output level dependence of the current limits
    parameter real source_level = 0.0;
    parameter real sink_level = 0.0;
    parameter real headroom = 0.15 from (0:inf);

    // Damping from the output into the source side's cascode node, where the
    // current that it adds is limited and the current that it takes away is
    // not, and into the sink side's fold node
    parameter real source_damping = 300e-12 from [0:inf);
    parameter real sink_damping = 300e-12 from [0:inf);
    parameter real source_push = 1e-3 from (0:inf);

    // Gate lag, referred to the output current
    parameter real source_gate_cap = 500e-12 from (0:inf);
    parameter real sink_gate_cap = 500e-12 from (0:inf);
    parameter real source_gate_spec = 30e-6 from (0:inf);
    parameter real source_gate_slope = 1.5 from (0:inf);
    parameter real sink_gate_spec = 10e-6 from (0:inf);
    parameter real sink_gate_slope = 1.1 from (0:inf);
    parameter real source_off = 0.5 from (0:inf);
    parameter real sink_off = 0.5 from (0:inf);
    parameter real rail_width = 0.03 from (0:inf);
    parameter real fold_cap = 100e-12 from (0:inf);
    parameter real fold_depth = 1.5 from (0:inf);
    parameter real source_release = 20e-6 from (0:inf);
    parameter real sink_release = 20e-6 from (0:inf);

    // Supply, bias pin, output capacitance and a leak that keeps OUT defined
    // when both sides are off at the operating point
    parameter real idle = 15e-6 from [0:inf);
    parameter real bias_level = 0.8;
    parameter real bias_current = 1e-6 from (0:inf);
    parameter real bias_slope = 1.3 from (0:inf);
    parameter real output_cap = 1e-12 from [0:inf);
    parameter real output_leak = 1e-9 from [0:inf);

    real supply, level, middle, vt;
    real code_shift, offset, vd, drive_p, drive_n, boost_p, boost_n;
    real gate_p, gate_n, shunt_p, shunt_n, rail_p, rail_n, limit_p, limit_n;
    real source, sink, pull_p, pull_n, release_n, open, slope, damping_p;

    // Smooth positive part
    analog function real ramp;
        input x, w;
        real x, w;
        begin
            if (x / w > 40.0)
                ramp = x;
            else
                ramp = w * ln(1.0 + exp(x / w));
        end
    endfunction

    // Trim bit from a pin level
    analog function real bit;
        input v, rail;
        real v, rail;
        begin
            bit = 0.5 * (1.0 + tanh((v - 0.5 * rail) / 0.05));
        end
    endfunction

    analog begin
        supply = V(VDD, VSS);
        level = V(OUT, VSS);
        middle = 0.5 * (supply + 1.0);
        vt = $vt($temperature);

        // Trimmed offset, zero shift at mid code 100000
        code_shift = bit0 * bit(V(TRIM0, VSS), supply) + bit1 * bit(V(TRIM1, VSS), supply)
                   + bit2 * bit(V(TRIM2, VSS), supply) + bit3 * bit(V(TRIM3, VSS), supply)
                   + bit4 * bit(V(TRIM4, VSS), supply) + bit5 * (bit(V(TRIM5, VSS), supply) - 1.0);
        offset = centre + code_shift + level_slope * (level - middle)
               + level_curve * (level - middle) * (level - middle);
        vd = V(IN, VSS) - level - offset;

        // Damping current, which cuts the source side while the output rises
        // and pushes it only up to a limit while the output falls
        I(SLOPE) <+ V(SLOPE) - ddt(1e-6 * level);
        slope = 1e6 * V(SLOPE);
        damping_p = ramp(source_damping * slope, 1e-7)
                  - source_push * tanh(ramp(-source_damping * slope, 1e-7) / source_push);

        // Comparator drive with the boost
        boost_p = source_boost * pow(ramp(vd - source_boost_on, boost_width), 2.0);
        boost_n = sink_boost * pow(ramp(-vd - sink_boost_on, boost_width), 2.0);
        drive_p = source_pair * tanh((vd - 0.5 * zone) / source_span) + source_rest + boost_p;
        drive_n = -sink_pair * tanh((vd + 0.5 * zone) / sink_span) + sink_rest + boost_n + sink_damping * slope;

        // Limit the current that turns a gate off
        pull_p = ramp(drive_p, 1e-7) - source_release * tanh(ramp(-drive_p, 1e-7) / source_release);
        release_n = sink_release * tanh(ramp(-drive_n, 1e-7) / sink_release);

        // Pull the fold node away with what the sink gate cannot take, and
        // refill it before any drive reaches the gate again
        open = 0.5 * (1.0 - tanh((V(FOLD) - 0.03) / 0.01));
        I(FOLD) <+ fold_cap * ddt(V(FOLD)) - (ramp(-drive_n, 1e-7) - release_n)
                 + ramp(drive_n, 1e-7) * (1.0 - open)
                 - sink_pair * limexp(-V(FOLD) / 0.002) + sink_pair * limexp((V(FOLD) - fold_depth) / 0.01);
        pull_n = ramp(drive_n, 1e-7) * open - release_n;

        // Gate nodes: the diode law and its shunt against the drive, clamped at the rail
        gate_p = source_gate_spec * pow(ln(1.0 + limexp(V(GP) / (2.0 * source_gate_slope * vt))), 2.0);
        gate_n = sink_gate_spec * pow(ln(1.0 + limexp(V(GN) / (2.0 * sink_gate_slope * vt))), 2.0);
        shunt_p = source_shunt_limit * tanh(source_shunt * gate_p / source_shunt_limit);
        shunt_n = sink_shunt_limit * tanh(sink_shunt * gate_n / sink_shunt_limit);
        rail_p = source_release * limexp(-(V(GP) + source_off) / rail_width);
        rail_n = sink_release * limexp(-(V(GN) + sink_off) / rail_width);
        I(GP) <+ source_gate_cap * ddt(V(GP)) + gate_p + shunt_p - rail_p - pull_p;
        I(GP) <+ damping_p;
        I(GN) <+ sink_gate_cap * ddt(V(GN)) + gate_n + shunt_n - rail_n - pull_n;

        // Output devices with their level dependence
        limit_p = (1.0 + source_level * (middle - level)) * tanh(ramp(supply - level, 0.02) / headroom);
        limit_n = (1.0 + sink_level * (level - middle)) * tanh(ramp(level, 0.02) / headroom);
        source = gate_p * limit_p;
        sink = gate_n * limit_n;
        I(VDD, OUT) <+ source;
        I(OUT, VSS) <+ sink;
        I(OUT, VSS) <+ output_cap * ddt(level) + output_leak * level;

        // Idle supply current and the bias pin
        I(VDD, VSS) <+ idle;
        I(IBIAS, VSS) <+ bias_current * limexp((V(IBIAS, VSS) - bias_level) / (bias_slope * vt));
    end
endmodule
