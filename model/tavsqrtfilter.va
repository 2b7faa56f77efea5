// tavsqrtfilter: behavioural model of the square-root-domain low-pass, same pins as the transistor cell

`include "constants.vams"
`include "disciplines.vams"

module tavsqrtfilter(iin, iout, i0, rng, pd, vdd, vss);
    inout iin, iout, i0, rng, pd, vdd, vss;
    electrical iin, iout, i0, rng, pd, vdd, vss;

    // vcap, the tap behind the outer lead, the capacitor plate behind the lead resistor, and the slow-range bank
    electrical vc, zm, zc, p3, p3c;
    // chain lags, a second-order section each (node voltage in uA)
    electrical ffy, ffu, fby, fbu;

    // MF and its copies: square law, weak-inversion slope
    parameter real beta = 180e-6 from (0:inf);
    parameter real vth = 0.45;
    parameter real nslope = 1.4 from (0:inf);

    // tuning input diode
    parameter real beta0 = 200e-6 from (0:inf);
    parameter real vth0 = 0.5;

    // photodiode input: PMOS diode and its node capacitance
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

    // vcap, the outer lead to the tap, the lead resistor to the plate, the bank
    parameter real cpar = 0.3e-12 from [0:inf);
    parameter real router = 1.2e3 from (0:inf);
    parameter real cmid = 0.2e-12 from [0:inf);
    parameter real cint = 6.6e-12 from (0:inf);
    parameter real rlead = 9e3 from (0:inf);
    parameter real cbank = 19.8e-12 from (0:inf);
    parameter real rbank = 3.3e3 from (0:inf);
    parameter real rswitch = 1 from (0:inf);
    parameter real ghold = 40e-6 from (0:inf);
    parameter real gdischarge = 1e-6 from [0:inf);

    // pins, supply, leakage
    parameter real vout_knee = 0.1 from (0:inf);
    parameter real idd_ratio = 40 from [0:inf);
    parameter real gleak = 1e-12 from [0:inf);
    parameter real vlogic = 0.05 from (0:inf);

    real half, on, slow, vt, ua;
    real vov, ibias, isig, iin_copy, ioff, imf, icopy;
    real ratio, scale, k, w_ff, w_fb, iz, iz2, ix, q, q2, f1, f2, ic;

    // smooth overdrive: exponential below threshold, linear above
    analog function real overdrive;
        input v, n;
        real v, n;
        begin
            if (v / n > 40) overdrive = v;
            else overdrive = n * ln(1 + exp(v / n));
        end
    endfunction

    analog begin
        vt = $vt;
        half = 0.5 * V(vdd, vss);
        on = 0.5 * (1 - tanh((V(pd, vss) - half) / vlogic));
        slow = 0.5 * (1 + tanh((V(rng, vss) - half) / vlogic));
        ua = 1e-6;

        // tuning current
        vov = overdrive(V(i0, vss) - vth0, 2 * nslope * vt);
        ibias = on * 0.5 * beta0 * vov * vov;
        I(i0, vss) <+ ibias + gleak * V(i0, vss);

        // photodiode input
        vov = overdrive(V(vdd, iin) - vthin, 2 * nslope * vt);
        isig = on * 0.5 * betain * vov * vov;
        I(vdd, iin) <+ isig + gleak * V(vdd, iin);
        I(iin, vss) <+ ddt(cin * V(iin, vss));

        // MF reads the plate and gives the output, its copies read the tap and feed the chains
        vov = overdrive(V(zc, vss) - vth, 2 * nslope * vt);
        imf = 0.5 * beta * vov * vov;
        vov = overdrive(V(zm, vss) - vth, 2 * nslope * vt);
        icopy = 0.5 * beta * vov * vov;

        // offset and dark pedestal sunk at the input, so the diode carries them; the offset is taken back at the output
        ioff = on * ioff_ratio * ibias;
        I(iin, vss) <+ ioff + on * iped_ratio * ibias;
        iin_copy = isig;

        // chain lags: w0 follows I0 times the copies' current
        // held within the fitted range, so a dark or waking filter keeps sane lags and slope
        ratio = min(max(ibias * icopy / (iref0 * irefm), 0.02), 50);
        scale = pow(ratio, lag_exp);
        w_ff = max(`M_TWO_PI * f0_ff * scale, 1e3);
        w_fb = max(`M_TWO_PI * f0_fb * scale, 1e3);
        I(ffy, vss) <+ 1e-12 * ddt(V(ffy, vss)) - 1e-12 * w_ff * V(ffu, vss);
        I(ffu, vss) <+ 1e-12 * ddt(V(ffu, vss)) - 1e-12 * w_ff * (iin_copy / ua - V(ffy, vss) - V(ffu, vss) / q_ff);
        I(fby, vss) <+ 1e-12 * ddt(V(fby, vss)) - 1e-12 * w_fb * V(fbu, vss);
        I(fbu, vss) <+ 1e-12 * ddt(V(fbu, vss)) - 1e-12 * w_fb * (icopy / ua - V(fby, vss) - V(fbu, vss) / q_fb);

        // chain 1: q = Ix (Iz/Ix)^(2k), capped at the divider's ceiling; k follows the currents too
        // x is the copy plus the standing x current
        k = kslope * pow(ratio, k_exp);
        iz = max(V(ffy, vss), 0) * ua + 1e-12;
        iz2 = max(V(fby, vss), 0) * ua + 1e-12;
        ix = iz2 + on * ixs_ratio * ibias;
        q = ix * pow(iz / ix, 2 * k);
        q = q / pow(1 + pow(q / qmax, 4), 0.25);
        f1 = sqrt(ibias * q);

        // chain 2: z is the copy alone
        q2 = ix * pow(iz2 / ix, 2 * k);
        f2 = sqrt(ibias * q2);

        // capacitor current, and the state network
        ic = on * (f1 - f2);
        I(vss, vc) <+ ic;
        I(vc, vss) <+ ddt(cpar * V(vc, vss)) + (gleak + (1 - on) * gdischarge) * V(vc, vss);
        I(vc, zm) <+ V(vc, zm) / router;
        I(zm, vss) <+ ddt(cmid * V(zm, vss));
        I(zm, zc) <+ V(zm, zc) / rlead;
        I(zc, vss) <+ ddt(cint * V(zc, vss));

        // slow range: bank switched onto the tap, else its plate follows the tap
        I(zm, p3) <+ (slow / rswitch + gleak) * V(zm, p3);
        I(p3, vss) <+ (1 - slow) * ghold * (V(p3, vss) - V(zm, vss));
        I(p3, p3c) <+ V(p3, p3c) / rbank;
        I(p3c, vss) <+ ddt(cbank * V(p3c, vss));

        // output: MF on the plate less the offset, into the next stage
        I(iout, vss) <+ on * (imf - ioff) * tanh(max(V(iout, vss), 0) / vout_knee) + gleak * V(iout, vss);

        // supply current follows I0
        I(vdd, vss) <+ idd_ratio * ibias + gleak * V(vdd, vss);
    end
endmodule
