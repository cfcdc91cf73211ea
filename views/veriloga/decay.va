// =============================================================================
// decay.va  Behavioural model of the exponential-decay solver cell
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module decay(vdd, vss, vcm, vin, u, uen, a5, a4, a3, a2, a1, a0, b4, b3, b2, b1, b0,
             t2, t1, t0, y, ibias1, ibias2);
    inout vdd, vss, vcm, vin, u, uen, a5, a4, a3, a2, a1, a0, b4, b3, b2, b1, b0, t2, t1, t0, y, ibias1, ibias2;
    electrical vdd, vss, vcm, vin, u, uen, a5, a4, a3, a2, a1, a0, b4, b3, b2, b1, b0, t2, t1, t0, y, ibias1, ibias2;
    electrical vg, stage, into, summed;

    // rppd unit, R0 = 8 units, and its capacitance to the substrate
    parameter real ru     = 250e3    from (0:inf);
    parameter real cu     = 47e-15   from [0:inf);

    // integrating capacitor and its trim
    parameter real cf     = 3.55e-12 from (0:inf);
    parameter real ct0    = 0.32e-12 from [0:inf);
    parameter real ct1    = 0.64e-12 from [0:inf);
    parameter real ct2    = 1.28e-12 from [0:inf);

    // each amplifier: unity-gain frequency, DC gain and input offset
    parameter real gbw    = 6e6      from (0:inf);
    parameter real gain   = 1e4      from (1:inf);
    parameter real vos    = 0;

    // output window of each amplifier from the rails, and its knee
    parameter real vlow   = 0.1      from (0:inf);
    parameter real vhigh  = 0.1      from (0:inf);
    parameter real vknee  = 0.01     from (0:inf);
    parameter real rout   = 100      from (0:inf);

    // leak of the integrator with every bit of A off, far under one bit
    parameter real gleak  = 1e-12    from (0:inf);

    // supply current besides the references, and the references' inputs
    parameter real idd    = 90e-6    from [0:inf);
    parameter real vbias  = 0.4      from (0:inf);
    parameter real iref   = 2e-6     from (0:inf);

    // width of a word input's switching around half the supply
    parameter real vlogic = 0.01     from (0:inf);

    real half, na, nb, nline, on_u, on_b0, ga, gb, gu, ctotal, gtee, low, high, wu, target;

    // a word bit, 0 or 1, from its level against half the supply
    analog function real bit;
        input level, middle, width;
        real level, middle, width;
        bit = 0.5 * (1 + tanh((level - middle) / width));
    endfunction

    // ln(1 + exp(x)), written so that no exponent overflows
    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0) + ln(1 + exp(-abs(x)));
    endfunction

    // a level held softly inside a window
    analog function real window;
        input level, low, high, knee;
        real level, low, high, knee;
        window = level - knee * softplus((level - high) / knee) + knee * softplus((low - level) / knee);
    endfunction

    analog begin
        half = V(vdd, vss) / 2;
        low  = V(vss) + vlow;
        high = V(vdd) - vhigh;
        wu   = `M_TWO_PI * gbw;

        // words: a = na / 2, b = nb / 2
        na = 32 * bit(V(a5, vss), half, vlogic) + 16 * bit(V(a4, vss), half, vlogic)
           +  8 * bit(V(a3, vss), half, vlogic) +  4 * bit(V(a2, vss), half, vlogic)
           +  2 * bit(V(a1, vss), half, vlogic) +      bit(V(a0, vss), half, vlogic);
        on_b0 = bit(V(b0, vss), half, vlogic);
        nb = 16 * bit(V(b4, vss), half, vlogic) +  8 * bit(V(b3, vss), half, vlogic)
           +  4 * bit(V(b2, vss), half, vlogic) +  2 * bit(V(b1, vss), half, vlogic) + on_b0;
        on_u = bit(V(uen, vss), half, vlogic);

        // Every string of bank A that is switched on is an RC line from the
        // output to the virtual ground whose transfer admittance holds a
        // sixth of its capacitance with a negative sign, so Cf falls by that
        // much. nline counts the units of those strings.
        nline = 16 * bit(V(a0, vss), half, vlogic) + 8 * bit(V(a1, vss), half, vlogic)
              +  4 * bit(V(a2, vss), half, vlogic) + 2 * bit(V(a3, vss), half, vlogic)
              +      bit(V(a4, vss), half, vlogic) + 2 * bit(V(a5, vss), half, vlogic);
        ctotal = cf + ct0 * bit(V(t0, vss), half, vlogic) + ct1 * bit(V(t1, vss), half, vlogic)
               + ct2 * bit(V(t2, vss), half, vlogic) - nline * cu / 6;

        // banks: bit k passes 2^k / (2 R0), U passes 1 / R0 while UEN is high
        ga = na / (16 * ru);
        gb = nb / (16 * ru);
        gu = on_u / (8 * ru);

        // virtual ground of the integrator
        I(vin, vg)  <+ gb * V(vin, vg);
        I(u, vg)    <+ gu * V(u, vg);
        I(into, vg) <+ (ga + gleak) * V(into, vg) + ctotal * ddt(V(into, vg));

        // Bit 0 of bank B is a T network whose shunt draws the rest of its
        // input current into VCM, through 1.5 units while off and 1.45 units
        // while on.
        gtee = 1 / (ru + 1 / (2 / ru + on_b0 / (5 * ru)));
        I(vin, vcm) <+ (gtee - on_b0 / (16 * ru)) * V(vin, vcm);

        // The integrating amplifier's output level is the node stage, whose
        // branch is scaled to 1 ohm, so its current is the one-pole equation
        // in volts. VCM is on its positive input.
        I(stage, vcm) <+ ddt(V(stage, vcm)) / wu + V(stage, vcm) / gain - (V(vcm, vg) + vos);
        I(into, vss)  <+ (V(into) - window(V(stage), low, high, vknee)) / rout;

        // inverting unity summer, noise gain 2, into Y
        target = 2 * (V(vcm) + vos) - V(into);
        I(summed, vss) <+ 2 / wu * ddt(V(summed)) + V(summed) - target;
        I(y, vss)      <+ (V(y) - window(V(summed), low, high, vknee)) / rout;

        // supply and references
        I(vdd, vss)    <+ idd;
        I(ibias1, vss) <+ V(ibias1, vss) * iref / vbias;
        I(ibias2, vss) <+ V(ibias2, vss) * iref / vbias;
    end
endmodule
