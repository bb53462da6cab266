// written by `bobtau veriloga build/signoff/ring -o models/bobtau_ring.va` from a signoff run at commit 935a81c; do not edit, regenerate
// bobtau_ring: the behaviour of the ring at the typical corner, fitted to the run's tran figures at 9 points
// (-40, 27, 125 C at 1.62, 1.8, 1.98 V, 50 fF on OUT). Each figure is a quadratic in dv = V(VDD, VSS) - 1.8 V and
// dt = T - 27 C, both held to the fitted box; the disabled current is the off bench's figure.
//
// fit residuals, (fit - tran) / tran in per cent:
// temp_c   vdd_v        freq_mhz  first_edge_ns       start_ns         idd_ua       duty_pct
//    -40    1.62         -0.0071        -0.0092        -0.0353        +0.0255        -0.0734
//    -40     1.8         -0.0323        +0.1318        +0.1366        +0.0052        +0.1536
//    -40    1.98         +0.0363        -0.1359        -0.1059        -0.0233        -0.0805
//     27    1.62         +0.0505        -0.0730        -0.0453        -0.0520        -0.0633
//     27     1.8         -0.0195        -0.0159        +0.0000        +0.0133        +0.0948
//     27    1.98         -0.0261        +0.1126        +0.0537        +0.0264        -0.0337
//    125    1.62         -0.0396        +0.0838        +0.0869        +0.0254        +0.1589
//    125     1.8         +0.0473        -0.1166        -0.1460        -0.0160        -0.2762
//    125    1.98         -0.0092        +0.0227        +0.0553        -0.0046        +0.1236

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
    parameter real freq_0 = 18.79893333, freq_v = 6.634251093, freq_t = 0.01006739764, freq_vv = -1.132716049, freq_vt = -0.01535763267, freq_tt = 5.329671986e-05;
    // first-edge delay in ns: first_0 + first_v dv + first_t dt + first_vv dv^2 + first_vt dv dt + first_tt dt^2
    parameter real first_0 = 24.59187778, first_v = -17.97873259, first_t = -0.0005610722515, first_vv = 18.5149177, first_vt = 0.008273405188, first_tt = -2.965586416e-05;
    // third-edge time (start) in ns: start_0 + start_v dv + start_t dt + start_vv dv^2 + start_vt dv dt + start_tt dt^2
    parameter real start_0 = 78.73353333, start_v = -37.57344216, start_t = -0.02847516911, start_vv = 29.03549383, start_vt = 0.06614852418, start_tt = -0.0001315667181;
    // active current in uA: idd_0 + idd_v dv + idd_t dt + idd_vv dv^2 + idd_vt dv dt + idd_tt dt^2
    parameter real idd_0 = 59.70595556, idd_v = 52.19744808, idd_t = 0.08033912325, idd_vv = 5.04372428, idd_vt = 0.09380430778, idd_tt = 1.798201325e-05;
    // duty in %: duty_0 + duty_v dv + duty_t dt + duty_vv dv^2 + duty_vt dv dt + duty_tt dt^2
    parameter real duty_0 = 51.58936667, duty_v = 16.70436492, duty_t = -0.04133417172, duty_vv = -10.73611111, duty_vt = 0.06571558132, duty_tt = 2.911795383e-05;
    // current from VDD with EN low, in nA
    parameter real idd_off = 1.34367;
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
