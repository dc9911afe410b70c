// Small-signal two-port of the incalna amplifier, RFIN to RFOUT, at one corner and code.
`include "disciplines.vams"

module incalna_lna(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical ga, lg_mid, g, s, ls_mid, vss_rf, bond_mid, x, cas, d, ld_mid, dout;

    // INPUT NETWORK
    parameter real lg = 3.65e-9 from (0:inf);       // gate coil
    parameter real rlg = 9.17 from (0:inf);         // its loss, Q of 10 at 4 GHz
    parameter real rdamp = 3e3 from (0:inf);        // rppd across the gate coil
    parameter real cdc = 5.4e-12 from (0:inf);
    parameter real rchoke = 22e3 from (0:inf);      // rhigh choke to the decoupled bias
    parameter real cwg = 5e-15 from [0:inf);        // wiring at G outside the core

    // SOURCE DEGENERATION
    parameter real ls = 0.26e-9 from (0:inf);
    parameter real rls = 0.65 from (0:inf);
    parameter real lbond = 0.1e-9 from (0:inf);     // VSS_RF downbond
    parameter real rbond = 0.05 from (0:inf);

    // INPUT DEVICE M1
    parameter real gm1 = 60e-3 from [0:inf);
    parameter real gmb1 = 10e-3 from [0:inf);
    parameter real gds1 = 3e-3 from [0:inf);
    parameter real cm1 = 30e-15 from [0:inf);       // transcapacitance, the drain lags the gate
    parameter real cgs = 300e-15 from [0:inf);
    parameter real cgd1 = 100e-15 from [0:inf);     // G to the cascode node
    parameter real cgb = 20e-15 from [0:inf);
    parameter real csb = 100e-15 from [0:inf);
    parameter real csx = 50e-15 from [0:inf);
    parameter real cgdw = 2e-15 from [0:inf);       // G to D through the wiring

    // CASCODE NODE AND M2
    parameter real gm2 = 60e-3 from [0:inf);
    parameter real gmb2 = 10e-3 from [0:inf);
    parameter real gds2 = 3e-3 from [0:inf);
    parameter real cm2 = 20e-15 from [0:inf);
    parameter real cgs2 = 200e-15 from [0:inf);
    parameter real cxb = 100e-15 from [0:inf);
    parameter real cdx = 30e-15 from [0:inf);
    parameter real cgd2 = 80e-15 from [0:inf);
    parameter real cdb = 60e-15 from [0:inf);
    parameter real ccb = 25e-15 from [0:inf);       // CAS to the core's VSS

    // CASCODE GATE DECOUPLING
    parameter real ccas = 3.8e-12 from (0:inf);
    parameter real rcas = 2e3 from (0:inf);         // feed from VDD

    // OUTPUT NETWORK
    parameter real ld = 4.5e-9 from (0:inf);
    parameter real rld = 11.3 from (0:inf);
    parameter real rdampd = 1.7e3 from (0:inf);     // rppd across Ld
    parameter real cwd = 8e-15 from [0:inf);        // wiring at D outside the core
    parameter real cout = 0.55e-12 from (0:inf);
    parameter real rout = 5 from (0:inf);
    parameter real rsh = 2e3 from (0:inf);

    branch (rfin, lg_mid) gate_coil;
    branch (s, ls_mid) source_coil;
    branch (vss_rf, bond_mid) bond_wire;
    branch (d, ld_mid) drain_coil;

    analog begin
        // INPUT NETWORK
        V(gate_coil) <+ lg * ddt(I(gate_coil));
        I(lg_mid, ga) <+ V(lg_mid, ga) / rlg;
        I(rfin, ga) <+ V(rfin, ga) / rdamp;
        I(ga, g) <+ cdc * ddt(V(ga, g));
        I(g) <+ V(g) / rchoke + cwg * ddt(V(g));

        // SOURCE DEGENERATION
        V(source_coil) <+ ls * ddt(I(source_coil));
        I(ls_mid, vss_rf) <+ V(ls_mid, vss_rf) / rls;
        V(bond_wire) <+ lbond * ddt(I(bond_wire));
        I(bond_mid) <+ V(bond_mid) / rbond;

        // M1, DRAIN AT X
        // Each node pair is written once and in one direction, because OpenVAF-reloaded gave
        // wrong AC results for a pair contributed in both directions.
        I(x, s) <+ gm1 * V(g, s) - cm1 * ddt(V(g, s)) + gmb1 * V(vss_rf, s) + gds1 * V(x, s)
            + csx * ddt(V(x, s));
        I(g, s) <+ cgs * ddt(V(g, s));
        I(g, x) <+ cgd1 * ddt(V(g, x));
        I(g, vss_rf) <+ cgb * ddt(V(g, vss_rf));
        I(g, d) <+ cgdw * ddt(V(g, d));
        I(s, vss_rf) <+ csb * ddt(V(s, vss_rf));

        // M2, GATE ON CAS
        I(d, x) <+ gm2 * V(cas, x) - cm2 * ddt(V(cas, x)) + gmb2 * V(vss_rf, x) + gds2 * V(d, x)
            + cdx * ddt(V(d, x));
        I(x, cas) <+ cgs2 * ddt(V(x, cas));
        I(x, vss_rf) <+ cxb * ddt(V(x, vss_rf));
        I(d, cas) <+ cgd2 * ddt(V(d, cas));
        I(d, vss_rf) <+ cdb * ddt(V(d, vss_rf));
        I(cas, vss_rf) <+ ccb * ddt(V(cas, vss_rf));

        // CASCODE GATE DECOUPLING, VDD AT GROUND
        I(cas) <+ V(cas) / rcas + ccas * ddt(V(cas));

        // OUTPUT NETWORK, VDD AT GROUND
        V(drain_coil) <+ ld * ddt(I(drain_coil));
        I(ld_mid) <+ V(ld_mid) / rld;
        I(d) <+ V(d) / rdampd + cwd * ddt(V(d));
        I(d, dout) <+ cout * ddt(V(d, dout));
        I(dout, rfout) <+ V(dout, rfout) / rout;
        I(rfout) <+ V(rfout) / rsh;
    end
endmodule
