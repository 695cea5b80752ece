// Behavioural model of the BRUNT input-protection macro, for long HBM sweeps.

`include "constants.vams"
`include "disciplines.vams"

// Junction current: ideal with high injection above ikf when forward, reverse leakage isr when reversed.
// limexp is an analog operator, so this is a macro and not a function.
`define INJECT(x, ikf) ((x) / sqrt(1.0 + (x) / (ikf)))
`define JDIODE(v, is, n, ikf, isr) (`INJECT((is) * (limexp(max(v, 0.0) / ((n) * vt)) - 1.0), ikf) + (isr) * (limexp(min(v, 0.0) / vt) - 1.0))

module brunt_macro(pad, rxin, vdd, vss, tm);
    inout pad, rxin, vdd, vss, tm;
    electrical pad, rxin, vdd, vss, tm;
    electrical padp, dpa, dna, spa, sna, bda, cd, cs, det, hold, trig, gate, tmi;

    // PAD PATH
    parameter real rpad = 0.05 from (0:inf);            // bond pad to the primaries' pad bus
    parameter real dp_is = 1e-15 from (0:inf);          // DP, PADP into VDD
    parameter real dp_n = 1.0 from (0:inf);
    parameter real dp_ikf = 1.0 from (0:inf);
    parameter real dp_isr = 1e-15 from (0:inf);
    parameter real dp_rs = 1.0 from (0:inf);            // hv bulk network, rail header and strap
    parameter real dp_cj0 = 1e-12 from [0:inf);
    parameter real dp_vj = 0.7 from (0:inf);
    parameter real dp_m = 0.4 from (0:0.95);
    parameter real dn_is = 1e-15 from (0:inf);          // DN, VSS into PADP
    parameter real dn_n = 1.0 from (0:inf);
    parameter real dn_ikf = 1.0 from (0:inf);
    parameter real dn_isr = 1e-15 from (0:inf);
    parameter real dn_rs = 1.0 from (0:inf);
    parameter real dn_cj0 = 1e-12 from [0:inf);
    parameter real dn_vj = 0.7 from (0:inf);
    parameter real dn_m = 0.4 from (0:0.95);

    // SECONDARY
    parameter real rs = 60 from (0:inf);                // rppd from the bond pad to RXIN
    parameter real sp_is = 1e-16 from (0:inf);          // DSP, RXIN into VDD
    parameter real sp_n = 1.0 from (0:inf);
    parameter real sp_ikf = 1.0 from (0:inf);
    parameter real sp_isr = 1e-15 from (0:inf);
    parameter real sp_rs = 10 from (0:inf);
    parameter real sn_is = 1e-16 from (0:inf);          // DSN, VSS into RXIN
    parameter real sn_n = 1.0 from (0:inf);
    parameter real sn_ikf = 1.0 from (0:inf);
    parameter real sn_isr = 1e-15 from (0:inf);
    parameter real sn_rs = 10 from (0:inf);

    // RAIL
    parameter real rail_cj0 = 20e-12 from [0:inf);      // junctions and oxides from VDD to VSS
    parameter real rail_vj = 0.7 from (0:inf);
    parameter real rail_m = 0.4 from (0:0.95);
    parameter real rail_g = 1e-10 from [0:inf);         // quiescent leakage
    parameter real bd_is = 1e-14 from (0:inf);          // clamp drain junction, VSS into VDD
    parameter real bd_n = 1.0 from (0:inf);
    parameter real bd_ikf = 1.0 from (0:inf);
    parameter real bd_isr = 1e-15 from (0:inf);
    parameter real bd_rs = 0.1 from (0:inf);

    // CLAMP
    parameter real rmd = 0.01 from [0:inf);             // drawn metal, VDD to the drains
    parameter real rms = 0.01 from [0:inf);             // drawn metal, sources to VSS
    parameter real cl_beta = 1.0 from (0:inf);          // A/V^2
    parameter real cl_vth = 0.6;
    parameter real cl_ns = 1.3 from (0:inf);
    parameter real cl_theta = 0.1 from [0:inf);
    parameter real cl_asat = 0.5 from (0:inf);
    parameter real cl_v0 = 0.05 from (0:inf);
    parameter real cl_lambda = 0.02 from [0:inf);

    // TRIGGER
    // Each state is a node with 1 pF, so a conductance of 1 pF/tau gives the time constant tau.
    parameter real te = 0.9e-6 from (0:inf);            // edge detector, RE with CE
    parameter real lv_trip = 1.6 from (0:inf);          // level detector's trip, MD1 over MDL into MNS and RP
    parameter real lv_s = 0.02 from (0:inf);
    parameter real set_k = 1e9 from [0:inf);            // MSETH slew into HOLD while tripped, V/s per V^2
    parameter real set_vt = 0.7;
    parameter real set_vs = 0.3 from (0:inf);
    parameter real th = 8e-6 from (0:inf);              // hold node, RH with CH
    parameter real tr_t = 0.15e-6 from (0:inf);         // TRIG pull-up, RT with CT
    parameter real tr_k = 1e9 from [0:inf);             // MHN slew out of TRIG, V/s per V^2
    parameter real tr_vt = 0.6;
    parameter real dr_k = 0.5 from (0:1);               // NOR threshold as a share of the rail
    parameter real dr_s = 0.05 from (0:inf);
    parameter real tg = 2e-9 from (0:inf);              // driver into the clamp gate
    parameter real toff = 400e-9 from (0:inf);          // RG letting the gate down
    parameter real kc = 0.5 from [0:inf);               // clamp drain-gate coupling against the gate's own
    parameter real tm_r = 1e6 from (0:inf);             // TM pull-down, RTM
    parameter real tm_t = 4e-6 from (0:inf);            // TM into TMI, RTI with CTI

    localparam real cnorm = 1e-12;
    localparam real fc = 0.5;
    localparam real soft = 0.02;

    real vt, vgs, vds, veff, idrain, on;

    // DEPLETION CHARGE AGAINST REVERSE VOLTAGE
    // Beyond fc of the built-in voltage in forward bias the capacitance is held linear, as in SPICE.
    analog function real qdep;
        input vr, cj0, vj, m, fc;
        real vr, cj0, vj, m, fc, vf, c1;
        begin
            vf = -fc * vj;
            if (vr > vf)
                qdep = cj0 * vj / (1.0 - m) * (pow(1.0 + vr / vj, 1.0 - m) - 1.0);
            else begin
                c1 = cj0 * pow(1.0 - fc, -m);
                qdep = cj0 * vj / (1.0 - m) * (pow(1.0 - fc, 1.0 - m) - 1.0)
                       + c1 * (vr - vf) * (1.0 - 0.5 * m * (vr - vf) / (vj * (1.0 - fc)));
            end
        end
    endfunction

    // SMOOTH RAMP AND STEP
    analog function real ramp;
        input x, s;
        real x, s;
        ramp = max(x, 0.0) + s * ln(1.0 + exp(-abs(x) / s));
    endfunction

    analog function real step;
        input x;
        real x;
        step = 0.5 * (1.0 + tanh(0.5 * x));
    endfunction

    analog begin
        vt = $vt($temperature);

        // PRIMARIES
        I(pad, padp) <+ V(pad, padp) / rpad;
        I(padp, dpa) <+ V(padp, dpa) / dp_rs;
        I(dpa, vdd) <+ `JDIODE(V(dpa, vdd), dp_is, dp_n, dp_ikf, dp_isr);
        I(vdd, dpa) <+ ddt(qdep(V(vdd, dpa), dp_cj0, dp_vj, dp_m, fc));
        I(vss, dna) <+ V(vss, dna) / dn_rs;
        I(dna, padp) <+ `JDIODE(V(dna, padp), dn_is, dn_n, dn_ikf, dn_isr);
        I(padp, dna) <+ ddt(qdep(V(padp, dna), dn_cj0, dn_vj, dn_m, fc));

        // SECONDARY
        I(pad, rxin) <+ V(pad, rxin) / rs;
        I(rxin, spa) <+ V(rxin, spa) / sp_rs;
        I(spa, vdd) <+ `JDIODE(V(spa, vdd), sp_is, sp_n, sp_ikf, sp_isr);
        I(vss, sna) <+ V(vss, sna) / sn_rs;
        I(sna, rxin) <+ `JDIODE(V(sna, rxin), sn_is, sn_n, sn_ikf, sn_isr);

        // RAIL
        I(vdd, vss) <+ ddt(qdep(V(vdd, vss), rail_cj0, rail_vj, rail_m, fc)) + rail_g * V(vdd, vss);
        I(vss, bda) <+ V(vss, bda) / bd_rs;
        I(bda, vdd) <+ `JDIODE(V(bda, vdd), bd_is, bd_n, bd_ikf, bd_isr);

        // CLAMP
        // The channel is symmetric: for a reversed rail the drain side acts as source.
        I(vdd, cd) <+ V(vdd, cd) / max(rmd, 1e-6);
        I(cs, vss) <+ V(cs, vss) / max(rms, 1e-6);
        vds = V(cd, cs);
        vgs = V(gate, vss) - min(V(cd, vss), V(cs, vss));
        veff = 2.0 * cl_ns * vt * ln(1.0 + limexp((vgs - cl_vth) / (2.0 * cl_ns * vt)));
        idrain = cl_beta * veff * veff / (1.0 + cl_theta * veff)
                 * tanh(vds / (cl_asat * veff + cl_v0)) * (1.0 + cl_lambda * abs(vds));
        I(cd, cs) <+ idrain;

        // EDGE DETECTOR
        I(vdd, det) <+ cnorm / te * V(vdd, det);
        I(det, vss) <+ cnorm * ddt(V(det, vss));

        // HOLD NODE
        // Set only while the rail leads DET, which powers the level detector, and stands above the trip.
        I(vdd, hold) <+ cnorm * set_k * pow(ramp(V(vdd, det) - set_vt, soft), 2) * tanh(V(vdd, hold) / set_vs)
                        * step((V(vdd, vss) - lv_trip) / lv_s);
        I(hold, vss) <+ cnorm * ddt(V(hold, vss)) + cnorm / th * V(hold, vss);

        // TRIP
        I(vdd, trig) <+ cnorm / tr_t * V(vdd, trig);
        I(trig, vss) <+ cnorm * ddt(V(trig, vss))
                        + cnorm * tr_k * pow(ramp(V(hold, vss) - tr_vt, soft), 2) * tanh(V(trig, vss) / 0.2);

        // DRIVER
        // The driver pulls the gate to the rail with tg while on; once off, RG lets it down with toff.
        // TMI above the NOR threshold holds the gate low, as the test mode does.
        on = step((dr_k * V(vdd, vss) - V(trig, vss)) / dr_s) * step((dr_k * V(vdd, vss) - V(tmi, vss)) / dr_s);
        I(gate, vss) <+ cnorm * ddt(V(gate, vss)) + cnorm * (on / tg + (1.0 - on) / toff) * (V(gate, vss) - on * V(vdd, vss));
        I(vdd, gate) <+ kc * cnorm * ddt(V(vdd, gate));

        // TEST-MODE INPUT
        // TMI lags TM by microseconds, so a strike that moves VSS under a floating TM does not set the test mode.
        I(tm, vss) <+ V(tm, vss) / tm_r;
        I(tm, tmi) <+ cnorm / tm_t * V(tm, tmi);
        I(tmi, vss) <+ cnorm * ddt(V(tmi, vss));
    end
endmodule
