// argo_core behavioural model

`include "disciplines.vams"

module argo_core_va(vin, a, b, c, vcm);
    inout vin, a, b, c, vcm;
    electrical vin, a, b, c, vcm;
    electrical x1, x2, xl;

    // The defaults are the extracted core's at tt, code 16, from make model-records. The model
    // bench sets every one at its own corner and code.

    // capacitors
    parameter real c1 = 2.391e-12 from [0:inf);
    parameter real cff = 0.586e-12 from [0:inf);
    parameter real cbc = 8.0e-15;
    parameter real cac = 8.6e-15;
    parameter real cvin = 57.9e-15;
    parameter real ca = -0.059e-12;
    parameter real cb = 2.842e-12 from [0:inf);
    parameter real cc = 2.472e-12 from [0:inf);

    // transconductances, two output copies per Gm cell
    parameter real gm1p = 101.6e-6 from [0:inf);
    parameter real gm1m = 96.6e-6 from [0:inf);
    parameter real gm2p = 80.8e-6 from [0:inf);
    parameter real gm2m = 77.2e-6 from [0:inf);
    parameter real gml = 21.7e-6 from [0:inf);

    // output conductances, to VCM
    parameter real ga = 158e-9;
    parameter real gb = 38e-9;
    parameter real gc = -507e-9;

    // excess phase, first order per cell
    parameter real tau1 = 4.42e-9 from [0:inf);
    parameter real tau2 = 3.41e-9 from [0:inf);
    parameter real taul = 0 from [0:inf);

    // compression, odd polynomial up to vmax, linear beyond
    parameter real k3_1 = 1.99;
    parameter real k5_1 = -1.27;
    parameter real vmax_1 = 0.3 from (0:inf);
    parameter real k3_2 = 2.75;
    parameter real k5_2 = -1.57;
    parameter real vmax_2 = 0.3 from (0:inf);
    parameter real k3_l = -3.15;
    parameter real k5_l = 2.50;
    parameter real vmax_l = 0.3 from (0:inf);

    real v1, v2, vl;

    analog function real shape;
        input x, k3, k5, vmax;
        real x, k3, k5, vmax;
        real xm, slope;
        begin
            xm = min(max(x, -vmax), vmax);
            shape = xm * (1 + k3 * xm * xm + k5 * xm * xm * xm * xm);
            slope = max(1 + 3 * k3 * vmax * vmax + 5 * k5 * vmax * vmax * vmax * vmax, 0);
            if (x > vmax)
                shape = shape + slope * (x - vmax);
            else if (x < -vmax)
                shape = shape + slope * (x + vmax);
        end
    endfunction

    analog begin
        v1 = shape(V(a, vcm), k3_1, k5_1, vmax_1);
        v2 = shape(V(b, vcm), k3_2, k5_2, vmax_2);
        vl = shape(V(c, vcm), k3_l, k5_l, vmax_l);

        // excess-phase nodes, unit conductance, each following its cell's input
        I(x1) <+ V(x1) - v1 + tau1 * ddt(V(x1));
        I(x2) <+ V(x2) - v2 + tau2 * ddt(V(x2));
        I(xl) <+ V(xl) - vl + taul * ddt(V(xl));

        // capacitors
        I(vin, a) <+ c1 * ddt(V(vin, a));
        I(a, b) <+ cff * ddt(V(a, b));
        I(b, c) <+ cbc * ddt(V(b, c));
        I(a, c) <+ cac * ddt(V(a, c));
        I(vin) <+ cvin * ddt(V(vin));

        // node A: HP, damped by gm1's ION, fed back by gm2's ION
        I(a) <+ ca * ddt(V(a)) + ga * V(a, vcm) + gm1m * V(x1) + gm2m * V(x2);

        // node B: BP, gm1's IOP integrates onto C2
        I(b) <+ cb * ddt(V(b)) + gb * V(b, vcm) - gm1p * V(x1);

        // node C: LP, gm2's IOP against the leak
        I(c) <+ cc * ddt(V(c)) + gc * V(c, vcm) - gm2p * V(x2) + gml * V(xl);
    end
endmodule
