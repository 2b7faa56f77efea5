// tavsqrtbiquad: behavioural model of the square-root-domain second-order section, same pins as the transistor cell

`include "constants.vams"
`include "disciplines.vams"

module tavsqrtbiquad(iin, iout, i0, rng, pd, vdd, vss);
    inout iin, iout, i0, rng, pd, vdd, vss;
    electrical iin, iout, i0, rng, pd, vdd, vss;

    // A holds I1, B holds I2: vcap, the tap behind the outer lead, the plate, the slow-range bank
    electrical vca, zma, zca, p3a, p3ca;
    electrical vcb, zmb, zcb, p3b, p3cb;
    // B's input node, fed by A's plate copy
    electrical bin;
    // chain lags, a second-order section each (node voltage in uA)
    electrical ffay, ffau, xay, xau, zay, zau;
    electrical ffby, ffbu, fbby, fbbu;

    // MF and its copies: square law, weak-inversion slope
    parameter real beta = 180e-6 from (0:inf);
    parameter real vth = 0.45;
    parameter real nslope = 1.4 from (0:inf);

    // tuning input diode
    parameter real beta0 = 200e-6 from (0:inf);
    parameter real vth0 = 0.5;

    // input diodes of A and B and their node capacitance
    parameter real betain = 30e-6 from (0:inf);
    parameter real vthin = 0.9;
    parameter real cin = 0.4e-12 from [0:inf);

    // chains: slope exponent, offset, divider ceiling
    parameter real kslope = 0.99 from (0:inf);
    parameter real k_exp = 0;
    parameter real ioff_ratio = 0.5 from [0:inf);
    parameter real iped_ratio = 0 from [0:inf);
    parameter real ixs_ratio = 0 from [0:inf);
    parameter real qmax = 47e-6 from (0:inf);

    // chain lags at the reference currents, and how they follow I0 and Iout
    parameter real f0_ff = 5e6 from (0:inf);
    parameter real q_ff = 0.7 from (0:inf);
    parameter real f0_fb = 4.3e6 from (0:inf);
    parameter real q_fb = 0.7 from (0:inf);
    parameter real lag_exp = 0.25;
    parameter real iref0 = 4e-6 from (0:inf);
    parameter real irefm = 6e-6 from (0:inf);

    // A's state network
    parameter real cpar_a = 0.3e-12 from [0:inf);
    parameter real router_a = 1.5e3 from (0:inf);
    parameter real cmid_a = 0.25e-12 from [0:inf);
    parameter real rlead_a = 1.7e3 from (0:inf);
    parameter real cint_a = 7.9e-12 from (0:inf);
    parameter real rbank_a = 1e3 from (0:inf);
    parameter real cbank_a = 26e-12 from (0:inf);

    // B's state network
    parameter real cpar_b = 0.3e-12 from [0:inf);
    parameter real router_b = 2.7e3 from (0:inf);
    parameter real cmid_b = 0.25e-12 from [0:inf);
    parameter real rlead_b = 25e3 from (0:inf);
    parameter real cint_b = 4.1e-12 from (0:inf);
    parameter real rbank_b = 7e3 from (0:inf);
    parameter real cbank_b = 14e-12 from (0:inf);

    parameter real rswitch = 1 from (0:inf);
    parameter real ghold = 40e-6 from (0:inf);
    parameter real gdischarge = 1e-6 from [0:inf);

    // pins, supply, leakage
    parameter real vout_knee = 0.1 from (0:inf);
    parameter real idd_ratio = 80 from [0:inf);
    parameter real gleak = 1e-12 from [0:inf);
    parameter real vlogic = 0.05 from (0:inf);

    real half, on, slow, vt, ua, smooth;
    real ibias, ioff, isig_a, isig_b, plate_a, copy_a, copy_b, top_b, imf_b;
    real ratio_a, ratio_b, w_ff_a, w_fb_a, w_ff_b, w_fb_b, k_a, k_b;
    real iz, iz2, ix, ic_a, ic_b;

    // smooth overdrive: exponential below threshold, linear above
    analog function real overdrive;
        input v, n;
        real v, n;
        begin
            if (v / n > 40) overdrive = v;
            else overdrive = n * ln(1 + exp(v / n));
        end
    endfunction

    analog function real square_law;
        input v, b, t, n;
        real v, b, t, n, vov;
        begin
            vov = overdrive(v - t, n);
            square_law = 0.5 * b * vov * vov;
        end
    endfunction

    // q = Ix (Iz/Ix)^(2k)
    analog function real quotient;
        input z, x, k;
        real z, x, k;
        begin
            quotient = x * pow(z / x, 2 * k);
        end
    endfunction

    // the divider's ceiling
    analog function real capped;
        input q, qmax;
        real q, qmax;
        begin
            capped = q / pow(1 + pow(q / qmax, 4), 0.25);
        end
    endfunction

    // held within the fitted range, so a dark or waking section keeps sane lags and slope
    analog function real lag_ratio;
        input ibias, icopy, iref0, irefm;
        real ibias, icopy, iref0, irefm;
        begin
            lag_ratio = min(max(ibias * icopy / (iref0 * irefm), 0.02), 50);
        end
    endfunction

    analog begin
        vt = $vt;
        half = 0.5 * V(vdd, vss);
        on = 0.5 * (1 - tanh((V(pd, vss) - half) / vlogic));
        slow = 0.5 * (1 + tanh((V(rng, vss) - half) / vlogic));
        ua = 1e-6;
        smooth = 2 * nslope * vt;

        // tuning current
        ibias = on * square_law(V(i0, vss), beta0, vth0, smooth);
        I(i0, vss) <+ ibias + gleak * V(i0, vss);

        // section input into A, with the offset and dark pedestal sunk there
        isig_a = on * square_law(V(vdd, iin), betain, vthin, smooth);
        I(vdd, iin) <+ isig_a + gleak * V(vdd, iin);
        I(iin, vss) <+ ddt(cin * V(iin, vss));
        ioff = on * ioff_ratio * ibias;
        I(iin, vss) <+ ioff + on * iped_ratio * ibias;

        // MF copies: A's on its plate into B's input, on each tap for x and B's own z2, on B's vcap for A's z2
        plate_a = square_law(V(zca, vss), beta, vth, smooth);
        copy_a = square_law(V(zma, vss), beta, vth, smooth);
        copy_b = square_law(V(zmb, vss), beta, vth, smooth);
        top_b = square_law(V(vcb, vss), beta, vth, smooth);
        imf_b = square_law(V(zcb, vss), beta, vth, smooth);

        // B's input diode
        isig_b = on * square_law(V(vdd, bin), betain, vthin, smooth);
        I(vdd, bin) <+ isig_b + gleak * V(vdd, bin);
        I(bin, vss) <+ ddt(cin * V(bin, vss)) + plate_a;

        // chain lags: w0 follows I0 times the integrator's copy current
        ratio_a = lag_ratio(ibias, copy_a, iref0, irefm);
        ratio_b = lag_ratio(ibias, copy_b, iref0, irefm);
        w_ff_a = max(`M_TWO_PI * f0_ff * pow(ratio_a, lag_exp), 1e3);
        w_fb_a = max(`M_TWO_PI * f0_fb * pow(ratio_a, lag_exp), 1e3);
        w_ff_b = max(`M_TWO_PI * f0_ff * pow(ratio_b, lag_exp), 1e3);
        w_fb_b = max(`M_TWO_PI * f0_fb * pow(ratio_b, lag_exp), 1e3);

        // A: z = Iin, z2 = B's vcap copy, x = its own copy
        I(ffay, vss) <+ 1e-12 * ddt(V(ffay, vss)) - 1e-12 * w_ff_a * V(ffau, vss);
        I(ffau, vss) <+ 1e-12 * ddt(V(ffau, vss)) - 1e-12 * w_ff_a * (isig_a / ua - V(ffay, vss) - V(ffau, vss) / q_ff);
        I(zay, vss) <+ 1e-12 * ddt(V(zay, vss)) - 1e-12 * w_fb_b * V(zau, vss);
        I(zau, vss) <+ 1e-12 * ddt(V(zau, vss)) - 1e-12 * w_fb_b * (top_b / ua - V(zay, vss) - V(zau, vss) / q_fb);
        I(xay, vss) <+ 1e-12 * ddt(V(xay, vss)) - 1e-12 * w_fb_a * V(xau, vss);
        I(xau, vss) <+ 1e-12 * ddt(V(xau, vss)) - 1e-12 * w_fb_a * (copy_a / ua - V(xay, vss) - V(xau, vss) / q_fb);

        // B: z = I1 from its input diode, z2 and x = its own copy
        I(ffby, vss) <+ 1e-12 * ddt(V(ffby, vss)) - 1e-12 * w_ff_b * V(ffbu, vss);
        I(ffbu, vss) <+ 1e-12 * ddt(V(ffbu, vss)) - 1e-12 * w_ff_b * (isig_b / ua - V(ffby, vss) - V(ffbu, vss) / q_ff);
        I(fbby, vss) <+ 1e-12 * ddt(V(fbby, vss)) - 1e-12 * w_fb_b * V(fbbu, vss);
        I(fbbu, vss) <+ 1e-12 * ddt(V(fbbu, vss)) - 1e-12 * w_fb_b * (copy_b / ua - V(fbby, vss) - V(fbbu, vss) / q_fb);

        // A's chains, the first capped at the divider's ceiling
        k_a = kslope * pow(ratio_a, k_exp);
        iz = max(V(ffay, vss), 0) * ua + 1e-12;
        iz2 = max(V(zay, vss), 0) * ua + 1e-12;
        ix = max(V(xay, vss), 0) * ua + 1e-12 + on * ixs_ratio * ibias;
        ic_a = on * (sqrt(ibias * capped(quotient(iz, ix, k_a), qmax)) - sqrt(ibias * quotient(iz2, ix, k_a)));

        // B's chains
        k_b = kslope * pow(ratio_b, k_exp);
        iz = max(V(ffby, vss), 0) * ua + 1e-12;
        iz2 = max(V(fbby, vss), 0) * ua + 1e-12;
        ix = iz2 + on * ixs_ratio * ibias;
        ic_b = on * (sqrt(ibias * capped(quotient(iz, ix, k_b), qmax)) - sqrt(ibias * quotient(iz2, ix, k_b)));

        // A's state network
        I(vss, vca) <+ ic_a;
        I(vca, vss) <+ ddt(cpar_a * V(vca, vss)) + (gleak + (1 - on) * gdischarge) * V(vca, vss);
        I(vca, zma) <+ V(vca, zma) / router_a;
        I(zma, vss) <+ ddt(cmid_a * V(zma, vss));
        I(zma, zca) <+ V(zma, zca) / rlead_a;
        I(zca, vss) <+ ddt(cint_a * V(zca, vss));
        I(zma, p3a) <+ (slow / rswitch + gleak) * V(zma, p3a);
        I(p3a, vss) <+ (1 - slow) * ghold * (V(p3a, vss) - V(zma, vss));
        I(p3a, p3ca) <+ V(p3a, p3ca) / rbank_a;
        I(p3ca, vss) <+ ddt(cbank_a * V(p3ca, vss));

        // B's state network
        I(vss, vcb) <+ ic_b;
        I(vcb, vss) <+ ddt(cpar_b * V(vcb, vss)) + (gleak + (1 - on) * gdischarge) * V(vcb, vss);
        I(vcb, zmb) <+ V(vcb, zmb) / router_b;
        I(zmb, vss) <+ ddt(cmid_b * V(zmb, vss));
        I(zmb, zcb) <+ V(zmb, zcb) / rlead_b;
        I(zcb, vss) <+ ddt(cint_b * V(zcb, vss));
        I(zmb, p3b) <+ (slow / rswitch + gleak) * V(zmb, p3b);
        I(p3b, vss) <+ (1 - slow) * ghold * (V(p3b, vss) - V(zmb, vss));
        I(p3b, p3cb) <+ V(p3b, p3cb) / rbank_b;
        I(p3cb, vss) <+ ddt(cbank_b * V(p3cb, vss));

        // output: B's MF on its plate less the offset, into the next stage
        I(iout, vss) <+ on * (imf_b - ioff) * tanh(max(V(iout, vss), 0) / vout_knee) + gleak * V(iout, vss);

        // supply current besides the two input diodes follows I0
        I(vdd, vss) <+ idd_ratio * ibias + gleak * V(vdd, vss);
    end
endmodule
