// ===========================================================================
// dco.va   behavioural ring DCO with band, fine and proportional codes
// ===========================================================================
`include "constants.vams"
`include "disciplines.vams"

module dco(vbp, band5, band4, band3, band2, band1, band0,
           fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0,
           prop, out, tap, vdd, vss);
    inout vbp, band5, band4, band3, band2, band1, band0;
    inout fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    inout prop, out, tap, vdd, vss;
    electrical vbp, band5, band4, band3, band2, band1, band0;
    electrical fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical prop, out, tap, vdd, vss;
    electrical phase;

    // -----------------------------------------------------------------------
    // Placeholder fit
    // -----------------------------------------------------------------------
    parameter real f_center  = 6.0e9   from (0:inf);
    parameter real band_step = 105e6   from (0:inf);
    parameter real lsb       = 1.0e6   from (0:inf);
    parameter real prop_step = 0.25e6  from [0:inf);
    parameter real phase0    = 0.75;
    parameter real t_start   = 50e-12  from [0:inf);
    parameter real sharpness = 6.0     from (0:inf);
    parameter real r_out     = 200     from (0:inf);

    real supply, band_code, fine_code, cell_on, period, freq, level;

    analog function real bit_of;
        input v, supply;
        real v, supply;
        begin
            bit_of = 0.5 * (1 + tanh(40 * (v / supply - 0.5)));
        end
    endfunction

    analog begin
        supply = max(V(vdd, vss), 0.1);

        // Codes from the bridge levels
        band_code = 32 * bit_of(V(band5, vss), supply) + 16 * bit_of(V(band4, vss), supply)
                  +  8 * bit_of(V(band3, vss), supply) +  4 * bit_of(V(band2, vss), supply)
                  +  2 * bit_of(V(band1, vss), supply) +      bit_of(V(band0, vss), supply);
        fine_code = 256 * bit_of(V(fine8, vss), supply) + 128 * bit_of(V(fine7, vss), supply)
                  +  64 * bit_of(V(fine6, vss), supply) +  32 * bit_of(V(fine5, vss), supply)
                  +  16 * bit_of(V(fine4, vss), supply) +   8 * bit_of(V(fine3, vss), supply)
                  +   4 * bit_of(V(fine2, vss), supply) +   2 * bit_of(V(fine1, vss), supply)
                  +       bit_of(V(fine0, vss), supply);
        cell_on   = bit_of(V(prop, vss), supply);

        // Period falls linearly with the fine and proportional codes
        period = 1 / (f_center + (band_code - 32) * band_step)
               - (lsb * (fine_code - 256) + prop_step * cell_on) / (f_center * f_center);
        freq   = 1 / period;

        // The phase node holds cycles. It is held at phase0 until t_start, so
        // that the codes are valid before the first edge, and no resistor
        // leaks it afterwards.
        I(phase) <+ ddt(1e-12 * V(phase));
        if ($abstime > t_start)
            I(phase) <+ -1e-12 * freq;
        else
            I(phase) <+ 1e-9 * (V(phase) - phase0);

        level = 0.5 * (1 + tanh(sharpness * sin(2 * `M_PI * V(phase))));
        I(out, vss) <+ (V(out, vss) - supply * level) / r_out;
        I(tap, vss) <+ (V(tap, vss) - supply * level) / r_out;
        I(vbp, vss) <+ 1e-12 * V(vbp, vss);
    end
endmodule
