// written by `bobtau veriloga build/signoff/ring -o models/bobtau_ring.va` from a signoff run at commit a9808d4; do not edit, regenerate
// bobtau_ring: the behaviour of the ring at the typical corner, fitted to the run's tran figures at 9 points
// (-40, 27, 125 C at 1.62, 1.8, 1.98 V, 50 fF on OUT). Each figure is a quadratic in dv = V(VDD, VSS) - 1.8 V and
// dt = T - 27 C, both held to the fitted box; the disabled current is the off bench's figure.
//
// fit residuals, (fit - tran) / tran in per cent:
// temp_c   vdd_v        freq_mhz  first_edge_ns       start_ns         idd_ua       duty_pct
//    -40    1.62         +0.0154        -0.0433        -0.0415        -0.0222        -0.0990
//    -40     1.8         -0.0288        +0.1882        +0.1454        +0.0345        +0.0345
//    -40    1.98         +0.0136        -0.1543        -0.1080        -0.0134        +0.0595
//     27    1.62         +0.0008        -0.0587        -0.0423        -0.0059        +0.1179
//     27     1.8         -0.0007        -0.0156        +0.0010        +0.0150        +0.0501
//     27    1.98         +0.0000        +0.0920        +0.0489        -0.0086        -0.1556
//    125    1.62         -0.0147        +0.1059        +0.0898        +0.0220        -0.0143
//    125     1.8         +0.0276        -0.1778        -0.1552        -0.0389        -0.0892
//    125    1.98         -0.0130        +0.0639        +0.0621        +0.0174        +0.0970

`include "constants.vams"
`include "disciplines.vams"

module bobtau_ring(VDD, VSS, EN, OUT);
    inout VDD, VSS, EN, OUT;
    electrical VDD, VSS, EN, OUT;
    // the time since EN rose (one volt a microsecond) and the periods run since the start (one volt a period)
    electrical since, phase;

    // the fitted box; outside it the quadratics take their value at its edge
    parameter real vdd_0 = 1.8;
    parameter real temp_0 = 27;
    parameter real vdd_min = 1.62;
    parameter real vdd_max = 1.98;
    parameter real temp_min = -40;
    parameter real temp_max = 125;
    // frequency in MHz: freq_0 + freq_v dv + freq_t dt + freq_vv dv^2 + freq_vt dv dt + freq_tt dt^2
    parameter real freq_0 = 18.20686667, freq_v = 6.717990565, freq_t = 0.006788615888, freq_vv = -1.345679012, freq_vt = -0.01224281454, freq_tt = 3.473021411e-05;
    // first-edge delay in ns: first_0 + first_v dv + first_t dt + first_vv dv^2 + first_vt dv dt + first_tt dt^2
    parameter real first_0 = 24.01814444, first_v = -16.18125683, first_t = -0.003873627626, first_vv = 15.13374486, first_vt = 0.01182413772, first_tt = -2.963534215e-05;
    // third-edge time (start) in ns: start_0 + start_v dv + start_t dt + start_vv dv^2 + start_vt dv dt + start_tt dt^2
    parameter real start_0 = 79.90737778, start_v = -37.03862628, start_t = -0.02632746773, start_vv = 26.4840535, start_vt = 0.06335272225, start_tt = -0.0001079246316;
    // active current in uA: idd_0 + idd_v dv + idd_t dt + idd_vv dv^2 + idd_vt dv dt + idd_tt dt^2
    parameter real idd_0 = 44.32276667, idd_v = 39.02964465, idd_t = 0.07534753068, idd_vv = 6.461419753, idd_vt = 0.07887847508, idd_tt = 5.458926765e-05;
    // duty in %: duty_0 + duty_v dv + duty_t dt + duty_vv dv^2 + duty_vt dv dt + duty_tt dt^2
    parameter real duty_0 = 56.28536667, duty_v = 13.75572745, duty_t = -0.02880544218, duty_vv = -2.646604938, duty_vt = 0.04707117829, duty_tt = 7.006802721e-05;
    // current from VDD with EN low, in nA
    parameter real idd_off = 1.34365;
    // the load on OUT in the fitted runs, whose charge the active current holds
    parameter real cload_fit = 5e-14;
    // OUT's drive: a source with edges of edge_time seconds (10 to 90 %) through rout
    parameter real rout = 100 from (0:inf);
    parameter real edge_time = 7e-10 from (0:inf);
    // the width of EN's threshold at half the supply
    parameter real en_width = 0.01 from (0:inf);

    real vdd, dv, dt, freq, first, start, idd, duty, en, elapsed, rate, cycles, k, level, drive, current;

    analog begin
        vdd = V(VDD, VSS);
        dv = min(max(vdd, vdd_min), vdd_max) - vdd_0;
        dt = min(max($temperature - `P_CELSIUS0, temp_min), temp_max) - temp_0;
        freq = 1e6 * (freq_0 + freq_v * dv + freq_t * dt + freq_vv * dv * dv + freq_vt * dv * dt + freq_tt * dt * dt);
        first = 1e-9 * (first_0 + first_v * dv + first_t * dt + first_vv * dv * dv + first_vt * dv * dt + first_tt * dt * dt);
        start = 1e-9 * (start_0 + start_v * dv + start_t * dt + start_vv * dv * dv + start_vt * dv * dt + start_tt * dt * dt);
        idd = 1e-6 * (idd_0 + idd_v * dv + idd_t * dt + idd_vv * dv * dv + idd_vt * dv * dt + idd_tt * dt * dt);
        duty = 1e-2 * (duty_0 + duty_v * dv + duty_t * dt + duty_vv * dv * dv + duty_vt * dv * dt + duty_tt * dt * dt);
        en = 0.5 * (1 + tanh((V(EN, VSS) - vdd / 2) / en_width));

        // The time since EN rose runs while EN is high and is held at zero while it is low. At the operating
        // point both states are held at zero, so that EN high there counts as EN rising at time zero.
        I(since) <+ 1e-9 * ddt(V(since));
        if ($abstime > 0)
            I(since) <+ -en * 1e-3 + (1 - en) * 10 * V(since);
        else
            I(since) <+ V(since);
        elapsed = 1e-6 * V(since);

        // OUT's phase in periods: from -1/4 (OUT low) it reaches 0, the first rising edge, at the first-edge
        // delay and 1, the third edge, at the start time, both as straight functions of the time since EN
        // rose; after the start, the node phase adds the periods run at the fitted frequency.
        if (elapsed < start)
            rate = 0;
        else
            rate = freq;
        I(phase) <+ 1e-9 * ddt(V(phase));
        if ($abstime > 0)
            I(phase) <+ -en * 1e-9 * rate + (1 - en) * 10 * V(phase);
        else
            I(phase) <+ V(phase);
        cycles = min(max((elapsed - first) / (start - first), -0.25), 1) + V(phase);

        // OUT is high while the phase lies within the duty's part of its period, with edges of about edge_time seconds.
        k = 2 * 1.0986 / (2 * `M_PI * sin(`M_PI * duty) * freq * edge_time);
        level = cos(2 * `M_PI * (cycles - duty / 2)) - cos(`M_PI * duty);
        drive = 0.5 * (1 + tanh(k * level)) * vdd;
        current = (drive - V(OUT, VSS)) / rout;
        // OUT is driven from VSS through rout; the current that charges it is drawn from VDD instead, so the
        // fitted current less the fitted load's charge is the core's
        I(OUT, VSS) <+ -current;
        I(VDD, VSS) <+ en * (idd - cload_fit * vdd * freq) + (1 - en) * 1e-9 * idd_off + max(current, 0);
    end
endmodule
