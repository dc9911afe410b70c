// Small-signal two-port of the incalna amplifier, board end to board end, at one corner and code.
`include "disciplines.vams"

module incalna_lna(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical wire_in_mid, pad_in, lp_mid, ga, lg_mid, g, s, ls_mid, vss_rf, bond_mid, x, cas, d, ld_mid, dout;
    electrical pad_out, lop_mid, wire_out_mid, vdd, vdd_mid, vss, vss_mid, vdmp;

    // The bench writes every parameter at each corner, so the defaults only let the model load alone.

    // SUPPLY WIRES AND DECOUPLING
    parameter real lvdd = 1e-9 from (0:inf);
    parameter real rvdd = 0.5 from (0:inf);
    parameter real lvss = 0.1e-9 from (0:inf);
    parameter real rvss = 0.05 from (0:inf);
    parameter real cdec = 15e-12 from (0:inf);      // VDD to VSS
    parameter real rdmp = 16 from (0:inf);          // damped branch
    parameter real cdmp = 17e-12 from (0:inf);

    // RF BOND WIRES
    parameter real lwire_in = 1e-9 from (0:inf);
    parameter real rwire_in = 0.5 from (0:inf);
    parameter real lwire_out = 1e-9 from (0:inf);
    parameter real rwire_out = 0.5 from (0:inf);

    // PADS WITH THEIR ESD DIODES TO VSS
    parameter real cpad_in = 0 from [0:inf);
    parameter real gpad_in = 0 from [0:inf);
    parameter real cpad_out = 0 from [0:inf);
    parameter real gpad_out = 0 from [0:inf);

    // INPUT NETWORK
    // A part left out of the netlist is a zero conductance or capacitance, and a shunt coil's loss
    // is a conductance so that zero leaves it open.
    parameter real lp = 0 from [0:inf);             // shunt coil at the pad
    parameter real glp = 0 from [0:inf);            // its loss
    parameter real cp = 0 from [0:inf);             // shunt cmim at the pad
    parameter real lg = 3.65e-9 from (0:inf);       // gate coil
    parameter real rlg = 9.17 from (0:inf);         // its loss, Q of 10 at 4 GHz
    parameter real gdamp = 0 from [0:inf);          // rppd across the gate coil
    parameter real cdc = 5.4e-12 from (0:inf);
    parameter real rchoke = 22e3 from (0:inf);      // rhigh choke to the bias, decoupled to VSS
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
    parameter real gdampd = 0 from [0:inf);         // rppd across Ld
    parameter real cwd = 8e-15 from [0:inf);        // wiring at D outside the core
    parameter real cout = 0.55e-12 from (0:inf);
    parameter real rout = 5 from (0:inf);
    parameter real gsh = 0 from [0:inf);            // rppd from the pad to VSS
    parameter real lop = 0 from [0:inf);            // shunt coil at the pad
    parameter real glop = 0 from [0:inf);           // its loss

    branch (vdd, vdd_mid) vdd_wire;
    branch (vss, vss_mid) vss_wire;
    branch (rfin, wire_in_mid) input_wire;
    branch (pad_in, lp_mid) input_shunt_coil;
    branch (pad_in, lg_mid) gate_coil;
    branch (s, ls_mid) source_coil;
    branch (vss_rf, bond_mid) bond_wire;
    branch (d, ld_mid) drain_coil;
    branch (pad_out, lop_mid) output_shunt_coil;
    branch (pad_out, wire_out_mid) output_wire;

    analog begin
        // SUPPLY, BOARD VDD AND GROUND AT GROUND
        V(vdd_wire) <+ lvdd * ddt(I(vdd_wire));
        I(vdd_mid) <+ V(vdd_mid) / rvdd;
        V(vss_wire) <+ lvss * ddt(I(vss_wire));
        I(vss_mid) <+ V(vss_mid) / rvss;
        I(vdd, vss) <+ cdec * ddt(V(vdd, vss));
        I(vdd, vdmp) <+ V(vdd, vdmp) / rdmp;
        I(vdmp, vss) <+ cdmp * ddt(V(vdmp, vss));

        // INPUT WIRE AND PAD
        V(input_wire) <+ lwire_in * ddt(I(input_wire));
        I(wire_in_mid, pad_in) <+ V(wire_in_mid, pad_in) / rwire_in;
        I(pad_in, vss) <+ gpad_in * V(pad_in, vss) + (cpad_in + cp) * ddt(V(pad_in, vss));
        V(input_shunt_coil) <+ lp * ddt(I(input_shunt_coil));
        I(lp_mid, vss) <+ glp * V(lp_mid, vss);

        // INPUT NETWORK
        V(gate_coil) <+ lg * ddt(I(gate_coil));
        I(lg_mid, ga) <+ V(lg_mid, ga) / rlg;
        I(pad_in, ga) <+ gdamp * V(pad_in, ga);
        I(ga, g) <+ cdc * ddt(V(ga, g));
        I(g, vss) <+ V(g, vss) / rchoke + cwg * ddt(V(g, vss));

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

        // CASCODE GATE DECOUPLING
        I(cas, vdd) <+ V(cas, vdd) / rcas;
        I(cas, vss) <+ ccas * ddt(V(cas, vss));

        // OUTPUT NETWORK
        V(drain_coil) <+ ld * ddt(I(drain_coil));
        I(ld_mid, vdd) <+ V(ld_mid, vdd) / rld;
        I(d, vdd) <+ gdampd * V(d, vdd);
        I(d, vss) <+ cwd * ddt(V(d, vss));
        I(d, dout) <+ cout * ddt(V(d, dout));
        I(dout, pad_out) <+ V(dout, pad_out) / rout;

        // OUTPUT PAD AND WIRE
        I(pad_out, vss) <+ (gsh + gpad_out) * V(pad_out, vss) + cpad_out * ddt(V(pad_out, vss));
        V(output_shunt_coil) <+ lop * ddt(I(output_shunt_coil));
        I(lop_mid, vss) <+ glop * V(lop_mid, vss);
        V(output_wire) <+ lwire_out * ddt(I(output_wire));
        I(wire_out_mid, rfout) <+ V(wire_out_mid, rfout) / rwire_out;
    end
endmodule
