// =============================================================================
// amplifier.va  Two-stage amplifier macromodel of ota and opamp
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module amplifier(vdd, vss, inp, inn, out, ibias);
    inout vdd, vss, inp, inn, out, ibias;
    electrical vdd, vss, inp, inn, out, ibias, first, zero;

    // signal path, SI units
    parameter real gm1   = 100e-6 from (0:inf);
    parameter real r1    = 1e7    from (0:inf);
    parameter real c1    = 100e-15 from (0:inf);
    parameter real gm2   = 100e-6 from (0:inf);
    parameter real r2    = 1e6    from (0:inf);
    parameter real c2    = 100e-15 from (0:inf);
    parameter real cc    = 0      from [0:inf);
    parameter real rz    = 1      from (0:inf);
    parameter real vos   = 0;

    // output window from the rails, and its clamp
    parameter real vlow  = 0.1    from (0:inf);
    parameter real vhigh = 0.1    from (0:inf);
    parameter real glim  = 1e-2   from (0:inf);
    parameter real vknee = 0.01   from (0:inf);

    // supply current besides the reference, and the reference's input
    parameter real idd   = 20e-6  from [0:inf);
    parameter real vbias = 0.4    from (0:inf);
    parameter real iref  = 2e-6   from (0:inf);

    real vmid, vid, over, under;

    analog begin
        vmid = (V(vdd) + V(vss)) / 2;
        vid  = V(inp, inn) + vos;

        // supply and reference
        I(vdd, vss)   <+ idd;
        I(ibias, vss) <+ V(ibias, vss) * iref / vbias;

        // first stage, inverting
        I(first, vss) <+ gm1 * vid + (V(first, vss) - vmid) / r1 + c1 * ddt(V(first, vss));

        // second stage, inverting, with the Miller network
        I(out, vss)   <+ gm2 * (V(first, vss) - vmid) + (V(out, vss) - vmid) / r2 + c2 * ddt(V(out, vss));
        I(first, zero) <+ V(first, zero) / rz;
        I(zero, out)  <+ cc * ddt(V(zero, out));

        // output clamp at the window's edges
        over = V(out, vss) - (V(vdd, vss) - vhigh);
        under = vlow - V(out, vss);
        I(out, vss)   <+ glim * vknee * ln(1 + limexp(over / vknee));
        I(out, vss)   <+ -glim * vknee * ln(1 + limexp(under / vknee));
    end
endmodule
