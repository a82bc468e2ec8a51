// autora: behavioural model of the downconverter, ports as autora_top
`include "constants.vams"
`include "disciplines.vams"

module autora(RFP, RFN, LOIP, LOIN, IFOUT, VREF, IREF, VDD, VDDLO, VSS);
    inout RFP, RFN, LOIP, LOIN, IFOUT, VREF, IREF, VDD, VDDLO, VSS;
    electrical RFP, RFN, LOIP, LOIN, IFOUT, VREF, IREF, VDD, VDDLO, VSS;
    electrical filtered;

    // quad and tia
    parameter real r_pair = 80 from (0:inf);          // one phase's two legs in parallel, fully on
    parameter real v_on = 0.1;                        // lo voltage past which a phase's legs are half on
    parameter real v_edge = 0.1 from (0:inf);         // lo voltage that sets the switching edge
    parameter real v_c = 1.0 from (0:inf);            // voltage across the legs that halves their conductance
    parameter real z_t = 890 from (0:inf);            // tia transimpedance at low if, with its real source
    parameter real f_if = 15e6 from (0:inf);          // if -3 db bandwidth
    parameter real v_os = 0.0;                        // if offset
    parameter real v_up = 0.6 from (0:inf);           // ifout's swing above vref, and below it
    parameter real v_down = 0.45 from (0:inf);
    parameter real n_lim = 6 from (1:inf);            // sharpness of the swing limit, fitted to the transistors near compression

    // port loads
    parameter real c_rf = 0.33e-12 from [0:inf);      // each rf terminal to vss, legs off
    parameter real r_rf = 1e4 from (0:inf);           // their loss, to vref
    parameter real c_lo = 50e-15 from [0:inf);        // each lo pin to vss, lo running
    parameter real r_lo = 3e3 from (0:inf);
    parameter real c_leak = 0.0;                      // lo pins to rf terminals, differential

    // output noise of the circuit, source excluded
    parameter real noise_white = 1e-16 from [0:inf);  // v^2/hz at ifout
    parameter real noise_corner = 100e3 from [0:inf); // 1/f corner

    // references
    parameter real vref_ratio = 0.42 from (0:1);
    parameter real r_vref = 10 from (0:inf);
    parameter real r_iref = 50e3 from (0:inf);

    real v_lo, on_a, on_b, v_a, v_b, g_a, g_b, i_if, v_if;

    analog begin
        // ifout = vref + k v_rf s / (1 + (v_rf / v_c)^2) + v_os with k = z_t / (2 r_pair) and s = on_a - on_b,
        // which is tanh(v_lo / v_edge) when v_on = 0; the legs carry it as currents, so that the rf balun
        // sees the switched load
        v_lo = V(LOIP, LOIN);
        on_a = (1 + tanh((v_lo - v_on) / v_edge)) / 2;
        on_b = (1 + tanh((-v_lo - v_on) / v_edge)) / 2;
        v_a = V(RFP, VREF);
        v_b = V(RFN, VREF);
        g_a = on_a / r_pair / (1 + (v_a / v_c) * (v_a / v_c));
        g_b = on_b / r_pair / (1 + (v_b / v_c) * (v_b / v_c));
        i_if = g_a * v_a + g_b * v_b;

        // legs into the tia's virtual ground
        I(RFP, VREF) <+ g_a * v_a;
        I(RFN, VREF) <+ g_b * v_b;

        // if output: one pole, then the tia's swing as a soft limit of sharpness n_lim
        V(filtered, VREF) <+ z_t * i_if + v_os - ddt(V(filtered, VREF)) / (2 * `M_PI * f_if);
        v_if = V(filtered, VREF);
        // the floor keeps pow's log (a real exponent) away from zero, whose nan stalls the whole model
        if (v_if > 0)
            v_if = v_if / pow(1 + pow(max(v_if / v_up, 1e-9), n_lim), 1.0 / n_lim);
        else
            v_if = v_if / pow(1 + pow(max(-v_if / v_down, 1e-9), n_lim), 1.0 / n_lim);
        V(IFOUT, VREF) <+ v_if;
        V(IFOUT, VREF) <+ white_noise(noise_white, "white") + flicker_noise(noise_white * noise_corner, 1, "flicker");

        // port loads
        I(RFP, VREF) <+ V(RFP, VREF) / r_rf;
        I(RFN, VREF) <+ V(RFN, VREF) / r_rf;
        I(RFP, VSS) <+ c_rf * ddt(V(RFP, VSS));
        I(RFN, VSS) <+ c_rf * ddt(V(RFN, VSS));
        I(RFP, RFN) <+ c_leak * ddt(v_lo);
        I(LOIP, VSS) <+ V(LOIP, VSS) / r_lo + c_lo * ddt(V(LOIP, VSS));
        I(LOIN, VSS) <+ V(LOIN, VSS) / r_lo + c_lo * ddt(V(LOIN, VSS));

        // vref from its divider's buffer, iref into its mirror
        I(VREF, VSS) <+ (V(VREF, VSS) - vref_ratio * V(VDD, VSS)) / r_vref;
        I(IREF, VSS) <+ V(IREF, VSS) / r_iref;
    end
endmodule
