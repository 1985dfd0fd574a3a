// Behavioural model of one madstep channel, with its parameters from block runs at one corner.
`include "constants.vams"
`include "disciplines.vams"

module madstep_channel(vdd, vss, ibias, vrefl, vrefh, in, code0, code1, code2, code3, code4, code5, code6, code7, en, tot);
    inout vdd, vss, ibias, vrefl, vrefh, in, code0, code1, code2, code3, code4, code5, code6, code7, en, tot;
    electrical vdd, vss, ibias, vrefl, vrefh, in, code0, code1, code2, code3, code4, code5, code6, code7, en, tot;
    electrical lag1, lag2, lag3;

    // MAIN STRING
    // Tap t lies at (t/32 + tap_error_t) of the reference span above vrefl.
    parameter real tap_error_0 = 0.0;
    parameter real tap_error_1 = 0.0;
    parameter real tap_error_2 = 0.0;
    parameter real tap_error_3 = 0.0;
    parameter real tap_error_4 = 0.0;
    parameter real tap_error_5 = 0.0;
    parameter real tap_error_6 = 0.0;
    parameter real tap_error_7 = 0.0;
    parameter real tap_error_8 = 0.0;
    parameter real tap_error_9 = 0.0;
    parameter real tap_error_10 = 0.0;
    parameter real tap_error_11 = 0.0;
    parameter real tap_error_12 = 0.0;
    parameter real tap_error_13 = 0.0;
    parameter real tap_error_14 = 0.0;
    parameter real tap_error_15 = 0.0;
    parameter real tap_error_16 = 0.0;
    parameter real tap_error_17 = 0.0;
    parameter real tap_error_18 = 0.0;
    parameter real tap_error_19 = 0.0;
    parameter real tap_error_20 = 0.0;
    parameter real tap_error_21 = 0.0;
    parameter real tap_error_22 = 0.0;
    parameter real tap_error_23 = 0.0;
    parameter real tap_error_24 = 0.0;
    parameter real tap_error_25 = 0.0;
    parameter real tap_error_26 = 0.0;
    parameter real tap_error_27 = 0.0;
    parameter real tap_error_28 = 0.0;
    parameter real tap_error_29 = 0.0;
    parameter real tap_error_30 = 0.0;
    parameter real tap_error_31 = 0.0;
    parameter real tap_error_32 = 0.0;
    parameter real string_resistance = 64e3 from (0:inf);

    // TAP FOLLOWERS
    // Output less input is offset + slope * (input - vrefl); resistance is the closed-loop output's.
    parameter real even_offset = 0.0;
    parameter real even_slope = 0.0;
    parameter real even_resistance = 2e3 from [0:inf);
    parameter real odd_offset = 0.0;
    parameter real odd_slope = 0.0;
    parameter real odd_resistance = 2e3 from [0:inf);

    // SUB-STRING
    // Node k lies at node_fraction_k of the way from the even follower to the odd one.
    parameter real node_fraction_0 = 0.0;
    parameter real node_fraction_1 = 0.125;
    parameter real node_fraction_2 = 0.25;
    parameter real node_fraction_3 = 0.375;
    parameter real node_fraction_4 = 0.5;
    parameter real node_fraction_5 = 0.625;
    parameter real node_fraction_6 = 0.75;
    parameter real node_fraction_7 = 0.875;
    parameter real node_fraction_8 = 1.0;
    parameter real sub_resistance = 200e3 from (0:inf);

    // COMPARATOR
    // The input trips at vth + offset + slope * (vth - vrefl).
    parameter real comparator_offset = 0.0;
    parameter real comparator_slope = 0.0;
    parameter real comparator_width = 0.2e-3 from (0:inf);
    parameter real rise_delay = 4e-9 from (0:inf);
    parameter real fall_delay = 4e-9 from (0:inf);
    parameter real enable_width = 0.05 from (0:inf);
    parameter real output_resistance = 200 from (0:inf);

    // SUPPLY
    parameter real supply_current = 270e-6 from [0:inf);
    parameter real bias_resistance = 60e3 from (0:inf);

    integer code, main_code, sub_code, odd, tap_even, tap_odd, node;
    real span, error_even, error_odd, bus_even, bus_odd;
    real open_even, open_odd, sub_current, top_even, top_odd, fraction;
    real drive, enable, rise_time, fall_time, lag_capacitance;
    (* desc = "threshold at the comparator input", units = "V" *) real vth;
    (* desc = "input trip point", units = "V" *) real trip;

    analog begin
        // CODE PINS
        code = (V(code0, vss) > V(vdd, vss) / 2 ? 1 : 0)
             + (V(code1, vss) > V(vdd, vss) / 2 ? 2 : 0)
             + (V(code2, vss) > V(vdd, vss) / 2 ? 4 : 0)
             + (V(code3, vss) > V(vdd, vss) / 2 ? 8 : 0)
             + (V(code4, vss) > V(vdd, vss) / 2 ? 16 : 0)
             + (V(code5, vss) > V(vdd, vss) / 2 ? 32 : 0)
             + (V(code6, vss) > V(vdd, vss) / 2 ? 64 : 0)
             + (V(code7, vss) > V(vdd, vss) / 2 ? 128 : 0);
        main_code = code / 8;
        sub_code = code % 8;
        odd = main_code % 2;

        // LEAP-FROG TAPS
        tap_even = main_code + odd;
        tap_odd = main_code + 1 - odd;

        case (tap_even)
            0: error_even = tap_error_0;
            2: error_even = tap_error_2;
            4: error_even = tap_error_4;
            6: error_even = tap_error_6;
            8: error_even = tap_error_8;
            10: error_even = tap_error_10;
            12: error_even = tap_error_12;
            14: error_even = tap_error_14;
            16: error_even = tap_error_16;
            18: error_even = tap_error_18;
            20: error_even = tap_error_20;
            22: error_even = tap_error_22;
            24: error_even = tap_error_24;
            26: error_even = tap_error_26;
            28: error_even = tap_error_28;
            30: error_even = tap_error_30;
            default: error_even = tap_error_32;
        endcase

        case (tap_odd)
            1: error_odd = tap_error_1;
            3: error_odd = tap_error_3;
            5: error_odd = tap_error_5;
            7: error_odd = tap_error_7;
            9: error_odd = tap_error_9;
            11: error_odd = tap_error_11;
            13: error_odd = tap_error_13;
            15: error_odd = tap_error_15;
            17: error_odd = tap_error_17;
            19: error_odd = tap_error_19;
            21: error_odd = tap_error_21;
            23: error_odd = tap_error_23;
            25: error_odd = tap_error_25;
            27: error_odd = tap_error_27;
            29: error_odd = tap_error_29;
            default: error_odd = tap_error_31;
        endcase

        span = V(vrefh, vrefl);
        bus_even = V(vrefl, vss) + span * (tap_even / 32.0 + error_even);
        bus_odd = V(vrefl, vss) + span * (tap_odd / 32.0 + error_odd);

        // FOLLOWERS AND THEIR LOADING
        // The sub-string current leaves the upper follower and enters the lower one.
        open_even = bus_even + even_offset + even_slope * (bus_even - V(vrefl, vss));
        open_odd = bus_odd + odd_offset + odd_slope * (bus_odd - V(vrefl, vss));
        sub_current = (open_odd - open_even) / (sub_resistance + even_resistance + odd_resistance);
        top_even = open_even + sub_current * even_resistance;
        top_odd = open_odd - sub_current * odd_resistance;

        // SUB-STRING, ORIENTED BY THE MAIN LSB
        node = odd ? 8 - sub_code : sub_code;
        case (node)
            0: fraction = node_fraction_0;
            1: fraction = node_fraction_1;
            2: fraction = node_fraction_2;
            3: fraction = node_fraction_3;
            4: fraction = node_fraction_4;
            5: fraction = node_fraction_5;
            6: fraction = node_fraction_6;
            7: fraction = node_fraction_7;
            default: fraction = node_fraction_8;
        endcase
        vth = top_even + fraction * (top_odd - top_even);

        // COMPARATOR
        trip = vth + comparator_offset + comparator_slope * (vth - V(vrefl, vss));
        enable = 0.5 * (1 + tanh((V(en, vss) - V(vdd, vss) / 2) / enable_width));
        drive = 0.5 * (1 + tanh((V(in, vss) - trip) / comparator_width)) * enable;

        // DELAY
        // Three equal lags reach half of a step after 2.674 time constants. Each lag takes the
        // rising or the falling constant by the sign of its own error. The nodes carry 1 pF, so
        // that their conductances (about 1 mS) sit in the range that the solver's tolerances expect.
        lag_capacitance = 1e-12;
        rise_time = rise_delay / 2.674;
        fall_time = fall_delay / 2.674;
        I(lag1) <+ lag_capacitance * ((V(lag1) - drive) / (drive > V(lag1) ? rise_time : fall_time) + ddt(V(lag1)));
        I(lag2) <+ lag_capacitance * ((V(lag2) - V(lag1)) / (V(lag1) > V(lag2) ? rise_time : fall_time) + ddt(V(lag2)));
        I(lag3) <+ lag_capacitance * ((V(lag3) - V(lag2)) / (V(lag2) > V(lag3) ? rise_time : fall_time) + ddt(V(lag3)));
        I(tot, vss) <+ (V(tot, vss) - V(lag3) * V(vdd, vss)) / output_resistance;

        // SUPPLY AND REFERENCES
        I(vdd, vss) <+ supply_current;
        I(ibias, vss) <+ V(ibias, vss) / bias_resistance;
        I(vrefh, vrefl) <+ V(vrefh, vrefl) / string_resistance;
    end
endmodule
