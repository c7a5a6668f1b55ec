// ===========================================================================
// dco.va   behavioural ring DCO with its divider, fitted per band
// ===========================================================================
`include "constants.vams"
`include "disciplines.vams"

module dco(vbp, band5, band4, band3, band2, band1, band0,
           fine9, fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0,
           prop3, prop2, prop1, prop0, out, tap, p3, p2, p1, p0, restart, fb, noise,
           vdd, vss);
    inout vbp, band5, band4, band3, band2, band1, band0;
    inout fine9, fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    inout prop3, prop2, prop1, prop0, out, tap, p3, p2, p1, p0, restart, fb, noise, vdd, vss;
    electrical vbp, band5, band4, band3, band2, band1, band0;
    electrical fine9, fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical prop3, prop2, prop1, prop0, out, tap, p3, p2, p1, p0, restart, fb, noise, vdd, vss;
    electrical phase, divided;

    // -----------------------------------------------------------------------
    // Fit of each band: period = a + b * fine - u * bank (s), bank the
    // weighted sum of the bank bits
    // -----------------------------------------------------------------------
    parameter real a_00 = 200e-12;
    parameter real a_01 = 200e-12;
    parameter real a_02 = 200e-12;
    parameter real a_03 = 200e-12;
    parameter real a_04 = 200e-12;
    parameter real a_05 = 200e-12;
    parameter real a_06 = 200e-12;
    parameter real a_07 = 200e-12;
    parameter real a_08 = 200e-12;
    parameter real a_09 = 200e-12;
    parameter real a_10 = 200e-12;
    parameter real a_11 = 200e-12;
    parameter real a_12 = 200e-12;
    parameter real a_13 = 200e-12;
    parameter real a_14 = 200e-12;
    parameter real a_15 = 200e-12;
    parameter real a_16 = 200e-12;
    parameter real a_17 = 200e-12;
    parameter real a_18 = 200e-12;
    parameter real a_19 = 200e-12;
    parameter real a_20 = 200e-12;
    parameter real a_21 = 200e-12;
    parameter real a_22 = 200e-12;
    parameter real a_23 = 200e-12;
    parameter real a_24 = 200e-12;
    parameter real a_25 = 200e-12;
    parameter real a_26 = 200e-12;
    parameter real a_27 = 200e-12;
    parameter real a_28 = 200e-12;
    parameter real a_29 = 200e-12;
    parameter real a_30 = 200e-12;
    parameter real a_31 = 200e-12;
    parameter real a_32 = 200e-12;
    parameter real a_33 = 200e-12;
    parameter real a_34 = 200e-12;
    parameter real a_35 = 200e-12;
    parameter real a_36 = 200e-12;
    parameter real a_37 = 200e-12;
    parameter real a_38 = 200e-12;
    parameter real a_39 = 200e-12;
    parameter real a_40 = 200e-12;
    parameter real a_41 = 200e-12;
    parameter real a_42 = 200e-12;
    parameter real a_43 = 200e-12;
    parameter real a_44 = 200e-12;
    parameter real a_45 = 200e-12;
    parameter real a_46 = 200e-12;
    parameter real a_47 = 200e-12;
    parameter real a_48 = 200e-12;
    parameter real a_49 = 200e-12;
    parameter real a_50 = 200e-12;
    parameter real a_51 = 200e-12;
    parameter real a_52 = 200e-12;
    parameter real a_53 = 200e-12;
    parameter real a_54 = 200e-12;
    parameter real a_55 = 200e-12;
    parameter real a_56 = 200e-12;
    parameter real a_57 = 200e-12;
    parameter real a_58 = 200e-12;
    parameter real a_59 = 200e-12;
    parameter real a_60 = 200e-12;
    parameter real a_61 = 200e-12;
    parameter real a_62 = 200e-12;
    parameter real a_63 = 200e-12;
    parameter real b_00 = -60e-15;
    parameter real b_01 = -60e-15;
    parameter real b_02 = -60e-15;
    parameter real b_03 = -60e-15;
    parameter real b_04 = -60e-15;
    parameter real b_05 = -60e-15;
    parameter real b_06 = -60e-15;
    parameter real b_07 = -60e-15;
    parameter real b_08 = -60e-15;
    parameter real b_09 = -60e-15;
    parameter real b_10 = -60e-15;
    parameter real b_11 = -60e-15;
    parameter real b_12 = -60e-15;
    parameter real b_13 = -60e-15;
    parameter real b_14 = -60e-15;
    parameter real b_15 = -60e-15;
    parameter real b_16 = -60e-15;
    parameter real b_17 = -60e-15;
    parameter real b_18 = -60e-15;
    parameter real b_19 = -60e-15;
    parameter real b_20 = -60e-15;
    parameter real b_21 = -60e-15;
    parameter real b_22 = -60e-15;
    parameter real b_23 = -60e-15;
    parameter real b_24 = -60e-15;
    parameter real b_25 = -60e-15;
    parameter real b_26 = -60e-15;
    parameter real b_27 = -60e-15;
    parameter real b_28 = -60e-15;
    parameter real b_29 = -60e-15;
    parameter real b_30 = -60e-15;
    parameter real b_31 = -60e-15;
    parameter real b_32 = -60e-15;
    parameter real b_33 = -60e-15;
    parameter real b_34 = -60e-15;
    parameter real b_35 = -60e-15;
    parameter real b_36 = -60e-15;
    parameter real b_37 = -60e-15;
    parameter real b_38 = -60e-15;
    parameter real b_39 = -60e-15;
    parameter real b_40 = -60e-15;
    parameter real b_41 = -60e-15;
    parameter real b_42 = -60e-15;
    parameter real b_43 = -60e-15;
    parameter real b_44 = -60e-15;
    parameter real b_45 = -60e-15;
    parameter real b_46 = -60e-15;
    parameter real b_47 = -60e-15;
    parameter real b_48 = -60e-15;
    parameter real b_49 = -60e-15;
    parameter real b_50 = -60e-15;
    parameter real b_51 = -60e-15;
    parameter real b_52 = -60e-15;
    parameter real b_53 = -60e-15;
    parameter real b_54 = -60e-15;
    parameter real b_55 = -60e-15;
    parameter real b_56 = -60e-15;
    parameter real b_57 = -60e-15;
    parameter real b_58 = -60e-15;
    parameter real b_59 = -60e-15;
    parameter real b_60 = -60e-15;
    parameter real b_61 = -60e-15;
    parameter real b_62 = -60e-15;
    parameter real b_63 = -60e-15;
    parameter real u_00 = 0.0   from [0:inf);
    parameter real u_01 = 0.0   from [0:inf);
    parameter real u_02 = 0.0   from [0:inf);
    parameter real u_03 = 0.0   from [0:inf);
    parameter real u_04 = 0.0   from [0:inf);
    parameter real u_05 = 0.0   from [0:inf);
    parameter real u_06 = 0.0   from [0:inf);
    parameter real u_07 = 0.0   from [0:inf);
    parameter real u_08 = 0.0   from [0:inf);
    parameter real u_09 = 0.0   from [0:inf);
    parameter real u_10 = 0.0   from [0:inf);
    parameter real u_11 = 0.0   from [0:inf);
    parameter real u_12 = 0.0   from [0:inf);
    parameter real u_13 = 0.0   from [0:inf);
    parameter real u_14 = 0.0   from [0:inf);
    parameter real u_15 = 0.0   from [0:inf);
    parameter real u_16 = 0.0   from [0:inf);
    parameter real u_17 = 0.0   from [0:inf);
    parameter real u_18 = 0.0   from [0:inf);
    parameter real u_19 = 0.0   from [0:inf);
    parameter real u_20 = 0.0   from [0:inf);
    parameter real u_21 = 0.0   from [0:inf);
    parameter real u_22 = 0.0   from [0:inf);
    parameter real u_23 = 0.0   from [0:inf);
    parameter real u_24 = 0.0   from [0:inf);
    parameter real u_25 = 0.0   from [0:inf);
    parameter real u_26 = 0.0   from [0:inf);
    parameter real u_27 = 0.0   from [0:inf);
    parameter real u_28 = 0.0   from [0:inf);
    parameter real u_29 = 0.0   from [0:inf);
    parameter real u_30 = 0.0   from [0:inf);
    parameter real u_31 = 0.0   from [0:inf);
    parameter real u_32 = 0.0   from [0:inf);
    parameter real u_33 = 0.0   from [0:inf);
    parameter real u_34 = 0.0   from [0:inf);
    parameter real u_35 = 0.0   from [0:inf);
    parameter real u_36 = 0.0   from [0:inf);
    parameter real u_37 = 0.0   from [0:inf);
    parameter real u_38 = 0.0   from [0:inf);
    parameter real u_39 = 0.0   from [0:inf);
    parameter real u_40 = 0.0   from [0:inf);
    parameter real u_41 = 0.0   from [0:inf);
    parameter real u_42 = 0.0   from [0:inf);
    parameter real u_43 = 0.0   from [0:inf);
    parameter real u_44 = 0.0   from [0:inf);
    parameter real u_45 = 0.0   from [0:inf);
    parameter real u_46 = 0.0   from [0:inf);
    parameter real u_47 = 0.0   from [0:inf);
    parameter real u_48 = 0.0   from [0:inf);
    parameter real u_49 = 0.0   from [0:inf);
    parameter real u_50 = 0.0   from [0:inf);
    parameter real u_51 = 0.0   from [0:inf);
    parameter real u_52 = 0.0   from [0:inf);
    parameter real u_53 = 0.0   from [0:inf);
    parameter real u_54 = 0.0   from [0:inf);
    parameter real u_55 = 0.0   from [0:inf);
    parameter real u_56 = 0.0   from [0:inf);
    parameter real u_57 = 0.0   from [0:inf);
    parameter real u_58 = 0.0   from [0:inf);
    parameter real u_59 = 0.0   from [0:inf);
    parameter real u_60 = 0.0   from [0:inf);
    parameter real u_61 = 0.0   from [0:inf);
    parameter real u_62 = 0.0   from [0:inf);
    parameter real u_63 = 0.0   from [0:inf);

    // Bank bit weights in units, measured one bit at a time
    parameter real w_0 = 1.0    from [0:inf);
    parameter real w_1 = 2.0    from [0:inf);
    parameter real w_2 = 4.0    from [0:inf);
    parameter real w_3 = 8.0    from [0:inf);

    // -----------------------------------------------------------------------
    // Divider, start and edges
    // -----------------------------------------------------------------------
    parameter real    fb_delay     = 0.0     from [0:inf);
    parameter real    t_ref        = 4e-9    from (0:inf);
    parameter real    start_cycles = 15      from [1:inf);
    parameter real    fb_high      = 0.25    from (0:1);
    parameter real    fb_edge      = 2e-12   from (0:inf);
    parameter real    phase0       = 0.0;
    parameter real    t_start      = 50e-12  from [0:inf);
    parameter integer edges        = 0       from [0:1];
    parameter real    near_step    = 0.05e-12 from (0:inf);
    parameter real    sharpness    = 6.0     from (0:inf);
    parameter real    r_out        = 200     from (0:inf);

    real supply, half, period, freq, ratio, delayed, fraction, width, until, bound, level, wave;
    real bank;
    integer band, fine;

    analog function integer high;
        input v, threshold;
        real v, threshold;
        begin
            high = (v > threshold) ? 1 : 0;
        end
    endfunction

    analog begin
        supply = max(V(vdd, vss), 0.1);
        half   = supply / 2;

        // Codes from the bridge levels
        band = 32 * high(V(band5, vss), half) + 16 * high(V(band4, vss), half)
             +  8 * high(V(band3, vss), half) +  4 * high(V(band2, vss), half)
             +  2 * high(V(band1, vss), half) +      high(V(band0, vss), half);
        fine = 512 * high(V(fine9, vss), half) + 256 * high(V(fine8, vss), half)
             + 128 * high(V(fine7, vss), half) +  64 * high(V(fine6, vss), half)
             +  32 * high(V(fine5, vss), half) +  16 * high(V(fine4, vss), half)
             +   8 * high(V(fine3, vss), half) +   4 * high(V(fine2, vss), half)
             +   2 * high(V(fine1, vss), half) +       high(V(fine0, vss), half);
        bank = w_3 * high(V(prop3, vss), half) + w_2 * high(V(prop2, vss), half)
             + w_1 * high(V(prop1, vss), half) + w_0 * high(V(prop0, vss), half);
        ratio = 16 + 8 * high(V(p3, vss), half) + 4 * high(V(p2, vss), half)
                   + 2 * high(V(p1, vss), half) +     high(V(p0, vss), half);

        // Period of the band in use
        case (band)
             0: period = a_00 + b_00 * fine - u_00 * bank;
             1: period = a_01 + b_01 * fine - u_01 * bank;
             2: period = a_02 + b_02 * fine - u_02 * bank;
             3: period = a_03 + b_03 * fine - u_03 * bank;
             4: period = a_04 + b_04 * fine - u_04 * bank;
             5: period = a_05 + b_05 * fine - u_05 * bank;
             6: period = a_06 + b_06 * fine - u_06 * bank;
             7: period = a_07 + b_07 * fine - u_07 * bank;
             8: period = a_08 + b_08 * fine - u_08 * bank;
             9: period = a_09 + b_09 * fine - u_09 * bank;
            10: period = a_10 + b_10 * fine - u_10 * bank;
            11: period = a_11 + b_11 * fine - u_11 * bank;
            12: period = a_12 + b_12 * fine - u_12 * bank;
            13: period = a_13 + b_13 * fine - u_13 * bank;
            14: period = a_14 + b_14 * fine - u_14 * bank;
            15: period = a_15 + b_15 * fine - u_15 * bank;
            16: period = a_16 + b_16 * fine - u_16 * bank;
            17: period = a_17 + b_17 * fine - u_17 * bank;
            18: period = a_18 + b_18 * fine - u_18 * bank;
            19: period = a_19 + b_19 * fine - u_19 * bank;
            20: period = a_20 + b_20 * fine - u_20 * bank;
            21: period = a_21 + b_21 * fine - u_21 * bank;
            22: period = a_22 + b_22 * fine - u_22 * bank;
            23: period = a_23 + b_23 * fine - u_23 * bank;
            24: period = a_24 + b_24 * fine - u_24 * bank;
            25: period = a_25 + b_25 * fine - u_25 * bank;
            26: period = a_26 + b_26 * fine - u_26 * bank;
            27: period = a_27 + b_27 * fine - u_27 * bank;
            28: period = a_28 + b_28 * fine - u_28 * bank;
            29: period = a_29 + b_29 * fine - u_29 * bank;
            30: period = a_30 + b_30 * fine - u_30 * bank;
            31: period = a_31 + b_31 * fine - u_31 * bank;
            32: period = a_32 + b_32 * fine - u_32 * bank;
            33: period = a_33 + b_33 * fine - u_33 * bank;
            34: period = a_34 + b_34 * fine - u_34 * bank;
            35: period = a_35 + b_35 * fine - u_35 * bank;
            36: period = a_36 + b_36 * fine - u_36 * bank;
            37: period = a_37 + b_37 * fine - u_37 * bank;
            38: period = a_38 + b_38 * fine - u_38 * bank;
            39: period = a_39 + b_39 * fine - u_39 * bank;
            40: period = a_40 + b_40 * fine - u_40 * bank;
            41: period = a_41 + b_41 * fine - u_41 * bank;
            42: period = a_42 + b_42 * fine - u_42 * bank;
            43: period = a_43 + b_43 * fine - u_43 * bank;
            44: period = a_44 + b_44 * fine - u_44 * bank;
            45: period = a_45 + b_45 * fine - u_45 * bank;
            46: period = a_46 + b_46 * fine - u_46 * bank;
            47: period = a_47 + b_47 * fine - u_47 * bank;
            48: period = a_48 + b_48 * fine - u_48 * bank;
            49: period = a_49 + b_49 * fine - u_49 * bank;
            50: period = a_50 + b_50 * fine - u_50 * bank;
            51: period = a_51 + b_51 * fine - u_51 * bank;
            52: period = a_52 + b_52 * fine - u_52 * bank;
            53: period = a_53 + b_53 * fine - u_53 * bank;
            54: period = a_54 + b_54 * fine - u_54 * bank;
            55: period = a_55 + b_55 * fine - u_55 * bank;
            56: period = a_56 + b_56 * fine - u_56 * bank;
            57: period = a_57 + b_57 * fine - u_57 * bank;
            58: period = a_58 + b_58 * fine - u_58 * bank;
            59: period = a_59 + b_59 * fine - u_59 * bank;
            60: period = a_60 + b_60 * fine - u_60 * bank;
            61: period = a_61 + b_61 * fine - u_61 * bank;
            62: period = a_62 + b_62 * fine - u_62 * bank;
            63: period = a_63 + b_63 * fine - u_63 * bank;
            default: period = a_00 + b_00 * fine - u_00 * bank;
        endcase

        // The noise input is the fractional frequency offset
        freq = (1 + V(noise, vss)) / max(period, 1e-12);

        // DCO phase in cycles, held at phase0 until the codes are valid
        I(phase) <+ ddt(1e-12 * V(phase));
        if ($abstime > t_start)
            I(phase) <+ -1e-12 * freq;
        else
            I(phase) <+ 1e-9 * (V(phase) - phase0);

        // Divided phase in FB cycles, held while restart is asserted so that
        // the first FB edge comes start_cycles DCO cycles after the release.
        // FB stays low meanwhile, because the phase sweeps through whole
        // cycles on its way to the hold value.
        I(divided) <+ ddt(1e-12 * V(divided));
        if (V(restart, vss) > half || $abstime <= t_start)
            I(divided) <+ 1.0 * (V(divided) + start_cycles / ratio);
        else
            I(divided) <+ -1e-12 * freq / ratio;

        // FB crosses half the supply where the delayed divided phase is whole.
        // The delay is taken at the locked FB period, so that a code change
        // inside it does not move an FB edge that is already on its way.
        delayed  = V(divided) - fb_delay / t_ref;
        width    = fb_edge * freq / ratio;
        fraction = delayed - floor(delayed);
        if (delayed < -width / 2 || V(restart, vss) > half)
            level = 0;
        else if (fraction < width / 2)
            level = 0.5 + fraction / width;
        else if (fraction > 1 - width / 2)
            level = 0.5 - (1 - fraction) / width;
        else if (fraction < fb_high - width / 2)
            level = 1;
        else if (fraction < fb_high + width / 2)
            level = 0.5 - (fraction - fb_high) / width;
        else
            level = 0;
        I(fb, vss) <+ (V(fb, vss) - supply * level) / r_out;

        // One time point just ahead of each FB crossing and one just after
        // it, so that the bridge event and the interpolated crossing agree.
        if (delayed < 0)
            until = -delayed * ratio / freq;
        else
            until = (1 - fraction) * ratio / freq;
        if (until > 2 * near_step)
            bound = until - near_step;
        else
            bound = until + near_step / 2;

        // DCO-rate outputs for a transistor divider or spine
        if (edges == 1) begin
            wave  = 0.5 * (1 + tanh(sharpness * sin(2 * `M_PI * V(phase))));
            bound = min(bound, period / 40);
        end else begin
            wave = 0;
        end
        $bound_step(bound);
        I(out, vss) <+ (V(out, vss) - supply * wave) / r_out;
        I(tap, vss) <+ (V(tap, vss) - supply * wave) / r_out;
        I(vbp, vss) <+ 1e-12 * V(vbp, vss);
    end
endmodule
