// cdta: behavioural model of pawl-ladder's current differencing transconductance amplifier
//
//   I(p -> ref) = V(p, ref) / rp                 p input resistance
//   I(n -> ref) = V(n, ref) / rn                 n input resistance
//   Iz          = Ip' - In'                      out of z, into the integrating capacitor, where
//                Ip' = (kp1 Ip + kp2 Ip^2 + kp3 Ip^3) / (1 + s tp)
//                In' = (kn1 In + kn2 In^2 + kn3 In^3) / (1 + s tn):
//                                                the differencing unit's gain, its distortion
//                                                and its own lag (its mirrors)
//               - (V(z) - vzq) / rz              z's output resistance
//               - cz dV(z)/dt                    z's own capacitance (quad gates, cdu drains, wiring)
//               - Izs, czs in series with rzs    z's lossy part: an off output pair's quad gates,
//                                                whose sources float behind a high resistance
//   Ixk         = gmk v + g2k v^2 + g3k v^3      out of x port k, where
//                v = kxk u / (1 + s tmk),        u = V(z) - vzq: the share of u the quads see
//                                                in band (the shared vzq follows z by a few
//                                                per cent above 1 MHz) and the mirror's pole
//               + Icck                           the phase-lead MIM: Icck = s cck u / (1 + s cck rgk),
//                                                cck from z in series with rgk (the output
//                                                cascode's source); its current leaves the
//                                                cascode's share, so it comes out of x. z's own
//                                                admittance (cz, the branch) carries what it draws
//               - V(xk, ref) / rok               the port's output resistance
//
// k = 1, 2 and o (the output pair xo1, xo2, on when ono = 1). Every value is a
// parameter, fitted at each corner from block simulations of the transistor cell
// (benches/modelfit.py). Each cubic holds over its fitted range (|u| <= ulim for the
// ports, |I| <= ilim for the inputs); beyond it the curve carries on along its slope at
// the edge, so the model stays monotonic where the fit has no data. The port currents return through ref (vcm), and the
// model carries no offsets and no supply current. Continuous-time only (OpenVAF).
`include "constants.vams"
`include "disciplines.vams"

module cdta(p, n, z, x1, x2, xo1, xo2, ref);
    inout p, n, z, x1, x2, xo1, xo2, ref;
    electrical p, n, z, x1, x2, xo1, xo2, ref;

    // inputs of the current differencing unit
    parameter real rp = 300 from (0:inf);        // ohm
    parameter real rn = 300 from (0:inf);        // ohm
    parameter real kp1 = 1 from (0:inf);         // Iz from Ip: kp1 Ip + kp2 Ip^2 + kp3 Ip^3
    parameter real kp2 = 0;                      // 1/A
    parameter real kp3 = 0;                      // 1/A^2
    parameter real kn1 = 1 from (0:inf);         // Iz from In, the same
    parameter real kn2 = 0;
    parameter real kn3 = 0;
    parameter real ilim = 40e-6 from (0:inf);    // A, half-width of the fitted range of Ip, In
    parameter real tp = 0 from [0:inf);          // s, lag of the p path to z
    parameter real tn = 0 from [0:inf);          // s, lag of the n path to z
    // z
    parameter real rz = 1e6 from (0:inf);        // ohm
    parameter real cz = 0.5e-12 from [0:inf);    // F
    parameter real czs = 0 from [0:inf);         // F, the series branch at z
    parameter real rzs = 1e5 from (0:inf);       // ohm
    parameter real vzq = 0.9;                    // V, z's rest (the quads' reference), to ground
    // x ports: gm (S), g2 (A/V^2), g3 (A/V^3), ro (ohm)
    parameter real gm1 = 250e-6 from [0:inf);
    parameter real g21 = 0;
    parameter real g31 = 0;
    parameter real ro1 = 1e5 from (0:inf);
    parameter real gm2 = 250e-6 from [0:inf);
    parameter real g22 = 0;
    parameter real g32 = 0;
    parameter real ro2 = 1e5 from (0:inf);
    parameter real gmo = 250e-6 from [0:inf);
    parameter real g2o = 0;
    parameter real g3o = 0;
    parameter real roo = 1e5 from (0:inf);
    // x ports' dynamics: kx (in-band share of u), tm (s, mirror pole), cc (F), rg (ohm)
    parameter real kx1 = 1 from (0:inf);
    parameter real tm1 = 0 from [0:inf);
    parameter real cc1 = 0 from [0:inf);
    parameter real rg1 = 1e3 from (0:inf);
    parameter real kx2 = 1 from (0:inf);
    parameter real tm2 = 0 from [0:inf);
    parameter real cc2 = 0 from [0:inf);
    parameter real rg2 = 1e3 from (0:inf);
    parameter real kxo = 1 from (0:inf);
    parameter real tmo = 0 from [0:inf);
    parameter real cco = 0 from [0:inf);
    parameter real rgo = 1e3 from (0:inf);
    parameter integer ono = 0 from [0:1];       // 1: the output pair is biased (CDTA4)
    parameter real ulim = 0.15 from (0:inf);     // V, half-width of the fitted range of u

    // internal: the lagged input currents as voltages, RSC volts per ampere
    electrical wp, wn, zs;
    // internal: each port's v (volts), and the node behind each phase-lead MIM
    electrical v1, v2, vo, c1, c2, co1;
    localparam real RSC = 1e3;

    real u, ip, in, ipz, inz, i1, i2, io;

    // a cubic k1 x + k2 x^2 + k3 x^3 inside |x| <= lim, its tangent outside
    analog function real cubic;
        input x, k1, k2, k3, lim;
        real x, k1, k2, k3, lim, xc;
        begin
            xc = min(max(x, -lim), lim);
            cubic = k1 * xc + k2 * xc * xc + k3 * xc * xc * xc
                  + (k1 + 2 * k2 * xc + 3 * k3 * xc * xc) * (x - xc);
        end
    endfunction

    analog begin
        ip = V(p, ref) / rp;
        in = V(n, ref) / rn;
        I(p, ref) <+ ip;
        I(n, ref) <+ in;

        ipz = cubic(ip, kp1, kp2, kp3, ilim);
        inz = cubic(in, kn1, kn2, kn3, ilim);
        // the lags: V(w) + t dV(w)/dt = RSC i
        I(wp) <+ V(wp) - RSC * ipz;
        I(wp) <+ ddt(tp * V(wp));
        I(wn) <+ V(wn) - RSC * inz;
        I(wn) <+ ddt(tn * V(wn));

        // the differencing: Ip' - In' leaves the model at z (so it enters as -(Ip' - In'))
        I(z) <+ -(V(wp) - V(wn)) / RSC + (V(z) - vzq) / rz + ddt(cz * V(z));

        I(z, zs) <+ V(z, zs) / rzs;
        I(zs) <+ ddt(czs * V(zs));

        u = V(z) - vzq;
        // v + tm dv/dt = kx u, each port
        I(v1) <+ V(v1) - kx1 * u;
        I(v1) <+ ddt(tm1 * V(v1));
        I(v2) <+ V(v2) - kx2 * u;
        I(v2) <+ ddt(tm2 * V(v2));
        i1 = cubic(V(v1), gm1, g21, g31, ulim);
        i2 = cubic(V(v2), gm2, g22, g32, ulim);
        // the phase-lead MIMs: Icc + cc rg dIcc/dt = cc du/dt, as RSC Icc volts at c; z's own
        // admittance (fitted whole) already carries the current the MIM draws from z
        I(c1) <+ V(c1) - RSC * cc1 * ddt(u);
        I(c1) <+ ddt(cc1 * rg1 * V(c1));
        I(c2) <+ V(c2) - RSC * cc2 * ddt(u);
        I(c2) <+ ddt(cc2 * rg2 * V(c2));
        I(x1, ref) <+ -i1 - V(c1) / RSC + V(x1, ref) / ro1;
        I(x2, ref) <+ -i2 - V(c2) / RSC + V(x2, ref) / ro2;
        if (ono == 1) begin
            I(vo) <+ V(vo) - kxo * u;
            I(vo) <+ ddt(tmo * V(vo));
            io = cubic(V(vo), gmo, g2o, g3o, ulim);
            I(co1) <+ V(co1) - RSC * cco * ddt(u);
            I(co1) <+ ddt(cco * rgo * V(co1));
            I(xo1, ref) <+ -io - V(co1) / RSC + V(xo1, ref) / roo;
            I(xo2, ref) <+ -io - V(co1) / RSC + V(xo2, ref) / roo;
        end else begin
            I(vo) <+ V(vo);
            I(co1) <+ V(co1);
            I(xo1, ref) <+ 0;
            I(xo2, ref) <+ 0;
        end
    end
endmodule
