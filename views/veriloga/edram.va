// =============================================================================
// edram.va  Behavioural model of the gain-cell coefficient store
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module edram(vdd, vss, a2, a1, a0, we, re, pre_n, d7, d6, d5, d4, d3, d2, d1, d0,
             qa7, qa6, qa5, qa4, qa3, qa2, qa1, qa0, qb7, qb6, qb5, qb4, qb3, qb2, qb1, qb0);
    inout vdd, vss, a2, a1, a0, we, re, pre_n, d7, d6, d5, d4, d3, d2, d1, d0;
    inout qa7, qa6, qa5, qa4, qa3, qa2, qa1, qa0, qb7, qb6, qb5, qb4, qb3, qb2, qb1, qb0;
    electrical vdd, vss, a2, a1, a0, we, re, pre_n, d7, d6, d5, d4, d3, d2, d1, d0;
    electrical qa7, qa6, qa5, qa4, qa3, qa2, qa1, qa0, qb7, qb6, qb5, qb4, qb3, qb2, qb1, qb0;

    // Every state is held on an inner node, because OpenVAF compiles event
    // statements and transition() without effect: cells and latches in
    // units of a bit, the time of each row's last write in us.
    electrical [0:63] bits;
    electrical [0:7] written, latch_a, latch_b, out_a, out_b;
    electrical held;

    // time from the falling edge of RE at half VDD to a latch output at
    // half VDD, rising and falling
    parameter real trise     = 1e-9    from (0:inf);
    parameter real tfall     = 1e-9    from (0:inf);

    // time after its last write at which a row reads every bit inverted
    parameter real retention = 1e-3    from (0:inf);

    // level of every cell before its first write, in bits
    parameter real start     = 1       from [0:1];

    // static supply current
    parameter real idd       = 0       from [0:inf);

    // inner time constants: a write, the comparator clock after RE falls,
    // a latch load, and the hold of every state
    parameter real twrite    = 0.2e-9  from (0:inf);
    parameter real tclock    = 2e-9    from (0:inf);
    parameter real tload     = 5e-12   from (0:inf);
    parameter real thold     = 1e3     from (0:inf);

    // width of an input's switching around half the supply, and the
    // outputs' source resistance
    parameter real vlogic    = 0.01    from (0:inf);
    parameter real rout      = 100     from (0:inf);

    real half, cnode, gwrite, gclock, gload, ghold, tau_rise, tau_fall, tau;
    real address[0:2];
    real data[0:7];
    real select[0:7];
    real value[0:7];
    real wrong, stored, clock, even, age, now, lagging;
    genvar r, k;

    // a bit, 0 or 1, from a level against a middle
    analog function real bit;
        input level, middle, width;
        real level, middle, width;
        bit = 0.5 * (1 + tanh((level - middle) / width));
    endfunction

    analog begin
        half   = V(vdd, vss) / 2;
        cnode  = 1e-12;
        gwrite = cnode / twrite;
        gclock = cnode / tclock;
        gload  = cnode / tload;
        ghold  = cnode / thold;
        now    = $abstime;

        // an output lag reaches half its step ln 2 of its time constant
        // after the latch, which itself takes about ln 2 of tload
        tau_rise = max(trise - tload * `M_LN2, tload) / `M_LN2;
        tau_fall = max(tfall - tload * `M_LN2, tload) / `M_LN2;

        // inputs
        address[0] = bit(V(a0, vss), half, vlogic);
        address[1] = bit(V(a1, vss), half, vlogic);
        address[2] = bit(V(a2, vss), half, vlogic);
        data[0] = bit(V(d0, vss), half, vlogic);
        data[1] = bit(V(d1, vss), half, vlogic);
        data[2] = bit(V(d2, vss), half, vlogic);
        data[3] = bit(V(d3, vss), half, vlogic);
        data[4] = bit(V(d4, vss), half, vlogic);
        data[5] = bit(V(d5, vss), half, vlogic);
        data[6] = bit(V(d6, vss), half, vlogic);
        data[7] = bit(V(d7, vss), half, vlogic);

        // row decoder
        select[0] = (1 - address[2]) * (1 - address[1]) * (1 - address[0]);
        select[1] = (1 - address[2]) * (1 - address[1]) * address[0];
        select[2] = (1 - address[2]) * address[1] * (1 - address[0]);
        select[3] = (1 - address[2]) * address[1] * address[0];
        select[4] = address[2] * (1 - address[1]) * (1 - address[0]);
        select[5] = address[2] * (1 - address[1]) * address[0];
        select[6] = address[2] * address[1] * (1 - address[0]);
        select[7] = address[2] * address[1] * address[0];

        // write: the selected row follows D while WE is high, and its
        // written node the time
        for (r = 0; r < 8; r = r + 1) begin
            for (k = 0; k < 8; k = k + 1) begin
                I(bits[8 * r + k]) <+ cnode * ddt(V(bits[8 * r + k])) + ghold * (V(bits[8 * r + k]) - start)
                    + gwrite * select[r] * bit(V(we, vss), half, vlogic) * (V(bits[8 * r + k]) - data[k]);
            end
            I(written[r]) <+ cnode * ddt(V(written[r])) + ghold * V(written[r])
                + gwrite * select[r] * bit(V(we, vss), half, vlogic) * (V(written[r]) - 1e6 * now);
        end

        // read: each bit of the addressed row, inverted once the row is
        // older than the retention
        for (k = 0; k < 8; k = k + 1) begin
            value[k] = 0;
        end
        for (r = 0; r < 8; r = r + 1) begin
            age   = now - 1e-6 * V(written[r]);
            wrong = bit(age, retention, 1e-3 * retention);
            for (k = 0; k < 8; k = k + 1) begin
                stored   = bit(V(bits[8 * r + k]), 0.5, 0.01);
                value[k] = value[k] + select[r] * (stored + wrong * (1 - 2 * stored));
            end
        end

        // The comparator clock is high while RE is low and a lag of it
        // still high, so for about tclock ln 2 after RE falls.
        I(held) <+ cnode * ddt(V(held)) + gclock * (V(held) - bit(V(re, vss), half, vlogic));
        clock = bit(V(held), 0.5, 0.01) * (1 - bit(V(re, vss), half, vlogic));
        even  = 1 - address[0];

        // latches, their output lags and the outputs
        for (k = 0; k < 8; k = k + 1) begin
            I(latch_a[k]) <+ cnode * ddt(V(latch_a[k])) + ghold * V(latch_a[k])
                + gload * clock * even * (V(latch_a[k]) - value[k]);
            I(latch_b[k]) <+ cnode * ddt(V(latch_b[k])) + ghold * V(latch_b[k])
                + gload * clock * (1 - even) * (V(latch_b[k]) - value[k]);
            tau = tau_fall + (tau_rise - tau_fall) * bit(V(latch_a[k]), V(out_a[k]), 0.01);
            I(out_a[k]) <+ cnode * ddt(V(out_a[k])) + cnode / tau * (V(out_a[k]) - V(latch_a[k]));
            tau = tau_fall + (tau_rise - tau_fall) * bit(V(latch_b[k]), V(out_b[k]), 0.01);
            I(out_b[k]) <+ cnode * ddt(V(out_b[k])) + cnode / tau * (V(out_b[k]) - V(latch_b[k]));
        end
        I(qa0, vss) <+ (V(qa0, vss) - V(vdd, vss) * bit(V(out_a[0]), 0.5, 0.02)) / rout;
        I(qa1, vss) <+ (V(qa1, vss) - V(vdd, vss) * bit(V(out_a[1]), 0.5, 0.02)) / rout;
        I(qa2, vss) <+ (V(qa2, vss) - V(vdd, vss) * bit(V(out_a[2]), 0.5, 0.02)) / rout;
        I(qa3, vss) <+ (V(qa3, vss) - V(vdd, vss) * bit(V(out_a[3]), 0.5, 0.02)) / rout;
        I(qa4, vss) <+ (V(qa4, vss) - V(vdd, vss) * bit(V(out_a[4]), 0.5, 0.02)) / rout;
        I(qa5, vss) <+ (V(qa5, vss) - V(vdd, vss) * bit(V(out_a[5]), 0.5, 0.02)) / rout;
        I(qa6, vss) <+ (V(qa6, vss) - V(vdd, vss) * bit(V(out_a[6]), 0.5, 0.02)) / rout;
        I(qa7, vss) <+ (V(qa7, vss) - V(vdd, vss) * bit(V(out_a[7]), 0.5, 0.02)) / rout;
        I(qb0, vss) <+ (V(qb0, vss) - V(vdd, vss) * bit(V(out_b[0]), 0.5, 0.02)) / rout;
        I(qb1, vss) <+ (V(qb1, vss) - V(vdd, vss) * bit(V(out_b[1]), 0.5, 0.02)) / rout;
        I(qb2, vss) <+ (V(qb2, vss) - V(vdd, vss) * bit(V(out_b[2]), 0.5, 0.02)) / rout;
        I(qb3, vss) <+ (V(qb3, vss) - V(vdd, vss) * bit(V(out_b[3]), 0.5, 0.02)) / rout;
        I(qb4, vss) <+ (V(qb4, vss) - V(vdd, vss) * bit(V(out_b[4]), 0.5, 0.02)) / rout;
        I(qb5, vss) <+ (V(qb5, vss) - V(vdd, vss) * bit(V(out_b[5]), 0.5, 0.02)) / rout;
        I(qb6, vss) <+ (V(qb6, vss) - V(vdd, vss) * bit(V(out_b[6]), 0.5, 0.02)) / rout;
        I(qb7, vss) <+ (V(qb7, vss) - V(vdd, vss) * bit(V(out_b[7]), 0.5, 0.02)) / rout;

        // The outputs' delays come from their lags, which Gear integration
        // at the benches' 0.2 ns steps places several percent early, so the
        // step is bounded while an output still follows its latch.
        lagging = 0;
        for (k = 0; k < 8; k = k + 1) begin
            lagging = max(lagging, abs(V(out_a[k]) - V(latch_a[k])));
            lagging = max(lagging, abs(V(out_b[k]) - V(latch_b[k])));
        end
        if (lagging > 1e-3) begin
            $bound_step(min(tau_rise, tau_fall) / 20);
        end

        // supply
        I(vdd, vss) <+ idd;
    end
endmodule
