// Dalvane front end, behavioural model

`include "constants.vams"
`include "disciplines.vams"

module dalvane(vdd, vss, iin, vout, vcm, vc, pd, amb);
    inout vdd, vss, iin, vout, vcm, vc, pd, amb;
    electrical vdd, vss, iin, vout, vcm, vc, pd, amb;
    electrical t, r, x, h;

    // pair: M2 under vc and M1 under the replica's bias, one K for both
    parameter real k = 6.666e-6 from (0:inf);        // A/V^2
    parameter real vtp = 0.681;                      // V
    parameter real n = 1.287 from [1:inf);           // bulk-charge factor
    parameter real theta = 0.1262 from [0:inf);      // 1/V
    parameter real nsub = 2.173 from (0:inf);        // slope factor below threshold
    parameter real delta = 0.324 from (0:inf);       // V, overdrive of E1
    parameter real kappa = 0.05827 from (-0.5:inf);  // the replica's extra share of the swing

    // tap: t to vout, t to the buffered vcm
    parameter real ra = 22.53e3 from (0:inf);        // Ohm
    parameter real rb = 18.41e3 from (0:inf);        // Ohm

    // loop: feedback capacitance from the measured pole, OTA gain and bandwidth
    parameter real cf = 4.651e-12 from [0:inf);      // F
    parameter real a0 = 1.0e5 from (0:inf);
    parameter real gbw = 10.0e6 from (0:inf);        // Hz
    parameter real rout = 100.0 from (0:inf);        // Ohm

    // output range: vout stays vsat from either rail; 0.1 V keeps the upper knee above vcm
    parameter real vsat = 0.1 from [0:inf);          // V
    parameter real vknee = 0.02 from (0:inf);        // V

    // power-down: pd above vdd/2 parks vout and iin at vcm
    parameter real rpark = 5.0e3 from (0:inf);       // Ohm
    parameter real vpd_width = 0.05 from (0:inf);    // V
    parameter real iactive = 41.96e-6 from [0:inf);  // A
    parameter real ipark = 0.5e-9 from [0:inf);      // A

    // photodiode, cathode on vdd; set both to 0 when the bench has its own
    parameter real cpd = 10.0e-12 from [0:inf);      // F
    parameter real idark = 1.0e-9 from [0:inf);      // A at tdark
    parameter real tdark = 27.0;                     // C
    parameter real tdouble = 10.0 from (0:inf);      // C

    // ambient servo: the node h carries the sink current, 1 V for 1 uA
    parameter real vped = 0.1 from [0:inf);          // V, vout's target under vcm
    parameter real ki = 0.43 from [0:inf);           // A/(V s), the sink's slope per volt of error
    parameter real gp = 2.0e-6 from [0:inf);         // S, proportional path
    parameter real imax = 30.0e-6 from (0:inf);      // A, largest sink current
    parameter real ipmax = 1.5e-6 from (0:inf);      // A, limit of the proportional path
    parameter real vamb_width = 0.05 from (0:inf);   // V, width of the amb threshold
    parameter real iwin = 50.0e-9 from (0:inf);      // A, window at 0 and imax where the slope fades
    parameter real eknee = 1.0e-6 from (0:inf);      // V, knee of the error where it changes sign
    parameter real tclear = 0.1e-6 from (0:inf);     // s, clearing of h in power-down
    parameter real thold = 1.0e3 from (0:inf);       // s, decay of the held current

    real vr, vov, vrev, i2, c1, vm, i1, en, tau, vlin, vlo, vhi, vlim, idk;
    real acquire, shortfall, isink;

    analog function real softplus;
        input z, w;
        real z, w;
        begin
            if (z > 0.0)
                softplus = z + w * ln(1.0 + exp(-z / w));
            else
                softplus = w * ln(1.0 + exp(z / w));
        end
    endfunction

    // ramp: zero below zero, unit slope beyond knee, a parabola between
    analog function real ramp;
        input z, knee;
        real z, knee;
        begin
            if (z <= 0.0)
                ramp = 0.0;
            else if (z < knee)
                ramp = 0.5 * z * z / knee;
            else
                ramp = z - 0.5 * knee;
        end
    endfunction

    // smoothstep: zero below zero, one above one, 3u^2 - 2u^3 between
    analog function real smoothstep;
        input u;
        real u;
        begin
            if (u <= 0.0)
                smoothstep = 0.0;
            else if (u < 1.0)
                smoothstep = u * u * (3.0 - 2.0 * u);
            else
                smoothstep = 1.0;
        end
    endfunction

    analog begin
        // M2: forward less reverse, so that it saturates beyond vov / n and fades below threshold
        vr = V(iin, t);
        vov = softplus(V(iin, vc) - vtp, 2.0 * nsub * $vt);
        vrev = softplus(V(iin, vc) - vtp - n * vr, 2.0 * nsub * $vt);
        i2 = k / (2.0 * n) * (vov * vov - vrev * vrev) / (1.0 + theta * vov);

        // M1: triode at delta + n (1 + kappa) vr; held where it would saturate with vr reversed
        c1 = 0.5 * n * (1.0 + 2.0 * kappa);
        vm = vr;
        if (vm < -delta / (2.0 * c1))
            vm = -delta / (2.0 * c1);
        i1 = k * (delta * vm + c1 * vm * vm) / (1.0 + theta * delta);
        I(iin, t) <+ i1 + i2;

        // tap, returned to r, which a unity buffer holds at vcm
        V(r, vss) <+ V(vcm, vss);
        I(t, vout) <+ V(t, vout) / ra;
        I(t, r) <+ V(t, r) / rb;

        // feedback capacitor
        I(iin, vout) <+ ddt(cf * V(iin, vout));

        // enable
        en = 0.5 * (1.0 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / vpd_width));

        // OTA: one pole at gbw / a0, output relative to vcm; x returns to zero while parked
        tau = a0 / (`M_TWO_PI * gbw);
        I(x) <+ V(x) - en * a0 * V(vcm, iin);
        I(x) <+ ddt(tau * V(x));

        // output range
        vlin = V(vcm, vss) + V(x);
        vlo = vsat;
        vhi = V(vdd, vss) - vsat;
        vlim = vlin - softplus(vlin - vhi, vknee) + softplus(vlo - vlin, vknee);
        I(vout, vss) <+ en * (V(vout, vss) - vlim) / rout;

        // park switches
        I(vout, vcm) <+ (1.0 - en) * V(vout, vcm) / rpark;
        I(iin, vcm) <+ (1.0 - en) * V(iin, vcm) / rpark;

        // supply current
        I(vdd, vss) <+ en * iactive + (1.0 - en) * ipark;

        // photodiode
        idk = idark * pow(2.0, ($temperature - `P_CELSIUS0 - tdark) / tdouble);
        I(vdd, iin) <+ idk;
        I(vdd, iin) <+ ddt(cpd * V(vdd, iin));

        // servo weights: acquire while amb is high and the front end is enabled
        acquire = en * 0.5 * (1.0 + tanh((V(amb, vss) - 0.5 * V(vdd, vss)) / vamb_width));
        shortfall = V(vcm, vout) - vped;

        // hold node: every term is a rate of isink in A/s; it integrates while acquiring, clears while
        // parked and holds otherwise
        isink = 1.0e-6 * V(h);
        I(h) <+ ddt(isink);
        I(h) <+ -acquire * ki * ramp(shortfall, eknee) * smoothstep((imax - isink) / iwin);
        I(h) <+ acquire * ki * ramp(-shortfall, eknee) * smoothstep(isink / iwin);
        I(h) <+ (1.0 - en) * isink / tclear + isink / thold;

        // sink and proportional path, both out of iin
        I(iin, vss) <+ isink;
        I(iin, vss) <+ acquire * ipmax * tanh(gp * shortfall / ipmax);
    end
endmodule
