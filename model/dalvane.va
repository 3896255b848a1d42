// Dalvane front end, behavioural model (hand-written; the Req table is included)

`include "constants.vams"
`include "disciplines.vams"

module dalvane(vdd, vss, iin, vout, vcm, vc, pd);
    inout vdd, vss, iin, vout, vcm, vc, pd;
    electrical vdd, vss, iin, vout, vcm, vc, pd;
    electrical t, x;

    // linear resistor: Req and the residual square term on the Vc grid
`include "req_params.vams"
    parameter real vc_step = 0.1 from (0:inf);       // V

    // tap: t to vout, t to vcm
    parameter real ra = 22.53e3 from (0:inf);        // Ohm
    parameter real rb = 18.41e3 from (0:inf);        // Ohm

    // loop: feedback capacitance from the measured pole, OTA gain and bandwidth
    parameter real cf = 4.15e-12 from [0:inf);       // F
    parameter real a0 = 1.0e5 from (0:inf);
    parameter real gbw = 10.0e6 from (0:inf);        // Hz
    parameter real rout = 100.0 from (0:inf);        // Ohm

    // output range: vout stays vsat from either rail; 0.1 V keeps the upper knee above vcm
    parameter real vsat = 0.1 from [0:inf);          // V
    parameter real vknee = 0.02 from (0:inf);        // V

    // power-down: pd above vdd/2 parks vout and iin at vcm
    parameter real rpark = 5.0e3 from (0:inf);       // Ohm
    parameter real vpd_width = 0.05 from (0:inf);    // V
    parameter real iactive = 42.2e-6 from [0:inf);   // A
    parameter real ipark = 0.5e-9 from [0:inf);      // A

    // photodiode, cathode on vdd; set both to 0 when the bench has its own
    parameter real cpd = 10.0e-12 from [0:inf);      // F
    parameter real idark = 1.0e-9 from [0:inf);      // A at tdark
    parameter real tdark = 27.0;                     // C
    parameter real tdouble = 10.0 from (0:inf);      // C

    real pos, frac, r_lo, r_hi, a_lo, a_hi, req, a2, vr, en, tau, vlin, vlo, vhi, vlim, idk;
    integer k;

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

    analog begin
        // Req and square term at Vc, piecewise linear between grid points
        pos = V(vc, vss) / vc_step;
        if (pos < 0.0)
            pos = 0.0;
        k = floor(pos);
        if (k > 35)
            k = 35;
        frac = pos - k;
        if (frac > 1.0)
            frac = 1.0;
`include "req_select.vams"
        req = r_lo + (r_hi - r_lo) * frac;
        a2 = a_lo + (a_hi - a_lo) * frac;

        // pair current
        vr = V(iin, t);
        I(iin, t) <+ vr / req * (1.0 + a2 * vr);

        // tap
        I(t, vout) <+ V(t, vout) / ra;
        I(t, vcm) <+ V(t, vcm) / rb;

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
    end
endmodule
