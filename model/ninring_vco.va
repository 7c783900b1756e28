`include "disciplines.vams"
`include "constants.vams"

module ninring_vco(vctrl, en, cal, b0, b1, b2, b3, clk_out, clk_div4, vdd, vss);
    inout vctrl, en, cal, b0, b1, b2, b3, clk_out, clk_div4, vdd, vss;
    electrical vctrl, en, cal, b0, b1, b2, b3, clk_out, clk_div4, vdd, vss;
    electrical phase, since_enable;

`include "cards/tt_27C_1v80.va"

    // output and sampling
    parameter real r_out = 100 from (0:inf);
    parameter real sharpness = 4 from (0:inf);
    parameter real steps_per_period = 50 from [8:inf);

    real supply, overdrive, share, lsb, code, period, frequency, enabled, calibrating, running;

    // softplus, written to stay finite far above the knee
    analog function real softplus;
        input excess, width;
        real excess, width;
        if (excess > 40 * width)
            softplus = excess;
        else
            softplus = width * ln(1 + exp(excess / width));
    endfunction

    analog function real level;
        input value, threshold;
        real value, threshold;
        level = 0.5 * (1 + tanh((value - threshold) / 0.02));
    endfunction

    analog begin
        supply = V(vdd, vss);
        enabled = level(V(en, vss), supply / 2);
        calibrating = level(V(cal, vss), supply / 2);
        lsb = level(V(b0, vss), supply / 2);
        code = lsb + 2 * level(V(b1, vss), supply / 2)
            + 4 * level(V(b2, vss), supply / 2) + 8 * level(V(b3, vss), supply / 2);

        // tuning pfet and band law
        overdrive = softplus(supply - V(vctrl, vss) - vt, knee);
        share = overdrive_half / (overdrive_half + overdrive);
        period = base + (code - lsb) * step + lsb * lsb_step + code * code * bend
            + (tune + code * tune_step) * share;
        frequency = 1 / max(period, 1e-12);

        // Time since en rose, in ns. It drains within a nanosecond once en falls.
        I(since_enable) <+ 1e-12 * ddt(V(since_enable));
        if ($abstime > 0)
            I(since_enable) <+ -1e-3 * enabled;
        I(since_enable) <+ (1e-12 + 1e-3 * (1 - enabled)) * V(since_enable);
        running = enabled * 0.5 * (1 + tanh((V(since_enable) - start_ns) / 0.05));

        // Phase in cycles. The leak gives the node a DC path, and the drive is held off at
        // time zero because analysis("static") reads false in ngspice's operating point.
        I(phase) <+ 1e-9 * ddt(V(phase));
        if ($abstime > 0)
            I(phase) <+ -1e-9 * running * frequency;
        I(phase) <+ 1e-12 * V(phase);
        $bound_step(period / steps_per_period);

        // outputs, low until the ring runs; clk_div4 rises with every fourth rise of clk_out
        I(clk_out, vss) <+ (V(clk_out, vss)
            - running * 0.5 * supply * (1 - tanh(sharpness * cos(2 * `M_PI * V(phase))))) / r_out;
        I(clk_div4, vss) <+ (V(clk_div4, vss)
            - running * 0.5 * supply * (1 + tanh(sharpness * sin(`M_PI * (V(phase) - 0.25) / 2)))) / r_out;

        // supply current of the running ring and of the clamp divider
        I(vdd, vss) <+ enabled * supply_current + calibrating * supply / clamp_divider;

        // Clamp toward its tap through the divider and the transmission gate. The 1 Tohm leak,
        // like the gate's junctions, gives vctrl a DC path for the operating point with cal low.
        I(vctrl, vss) <+ (calibrating / clamp_resistance + 1e-12) * (V(vctrl, vss) - clamp_ratio * supply);
    end
endmodule
