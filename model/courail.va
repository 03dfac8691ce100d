// courail behavioural model: two-stage Miller amplifier with complementary input pairs
`include "constants.vams"
`include "disciplines.vams"

module courail(vdd, vss, inp, inn, out, iref, vdd_logic, n_off, p_off, bias_monitor, ibias_out);
    inout vdd, vss, inp, inn, out, iref, vdd_logic, n_off, p_off, bias_monitor, ibias_out;
    electrical vdd, vss, inp, inn, out, iref, vdd_logic, n_off, p_off, bias_monitor, ibias_out;
    electrical gate;

    // input pairs
    parameter real gm_n = 300e-6;          // S, NMOS pair plateau
    parameter real gm_p = 300e-6;          // S, PMOS pair plateau
    parameter real on_n = 1.0;             // V, NMOS pair half on, above vss
    parameter real width_n = 0.2;          // V, NMOS turn-on width
    parameter real off_p = 4.0;            // V, PMOS pair half off, above vss
    parameter real width_p = 0.2;          // V, PMOS turn-off width
    parameter real offset_n = 0;           // V, NMOS pair input offset
    parameter real offset_p = 0;           // V, PMOS pair input offset
    parameter real isat_n = 100e-6;        // A, NMOS pair largest output current
    parameter real isat_p = 100e-6;        // A, PMOS pair largest output current

    // first stage
    parameter real r_first = 100e6;        // Ohm, at the gate node
    parameter real c_first = 0.3e-12;      // F, at the gate node
    parameter real c_miller = 15e-12;      // F, gate node to out

    // output stage
    parameter real gm_out = 4e-3;          // S
    parameter real g_out = 80e-6;          // S, output conductance to mid-supply
    parameter real c_out = 0.2e-12;        // F, out to vss
    parameter real i_out_max = 5e-3;       // A, drive limit either way
    parameter real rail_gap = 0.03;        // V, closest approach of out to a rail
    parameter real g_rail = 0.1;           // S, rail clamp slope

    // noise, input-referred per pair
    parameter real white_n = 1e-16;        // V^2/Hz
    parameter real flicker_n = 1e-12;      // V^2 at 1 Hz
    parameter real white_p = 1e-16;        // V^2/Hz
    parameter real flicker_p = 1e-12;      // V^2 at 1 Hz

    // supply and test interface
    parameter real i_quiescent = 480e-6;   // A, vdd to vss
    parameter real r_iref = 50e3;          // Ohm, iref pin to vss
    parameter real logic_width = 0.05;     // V, smoothing of the 1.8 V inputs
    parameter real logic_supply_min = 1.0; // V, vdd_logic below this leaves every mode off
    parameter real i_monitor = 10e-6;      // A, sunk at ibias_out in bias-monitor mode
    parameter real v_monitor = 0.1;        // V, ibias_out compliance

    real supply, level, diff, logic_on, n_req, p_req, monitor_on;
    real share_n, share_p, gm_eff_n, gm_eff_p, i_n, i_p;
    real v_out, i_drive, i_rail;

    analog function real high;
        input v, ref, width;
        real v, ref, width;
        high = 0.5*(1 + tanh((v - ref)/width));
    endfunction

    analog begin
        supply = V(vdd, vss);
        level = V(inp, vss);
        diff = V(inp, inn);

        // test modes, asserted only with vdd_logic present, never both pairs off
        logic_on = high(V(vdd_logic, vss), logic_supply_min, logic_width);
        n_req = logic_on*high(V(n_off, vss), 0.5*V(vdd_logic, vss), logic_width);
        p_req = logic_on*high(V(p_off, vss), 0.5*V(vdd_logic, vss), logic_width);
        monitor_on = logic_on*high(V(bias_monitor, vss), 0.5*V(vdd_logic, vss), logic_width);

        // pair shares over the input level
        share_n = high(level, on_n, width_n)*(1 - n_req*(1 - p_req));
        share_p = (1 - high(level, off_p, width_p))*(1 - p_req*(1 - n_req));
        gm_eff_n = gm_n*share_n;
        gm_eff_p = gm_p*share_p;

        // first stage, each pair saturating at its own current
        i_n = share_n*isat_n*tanh(gm_n*(diff + offset_n)/isat_n);
        i_p = share_p*isat_p*tanh(gm_p*(diff + offset_p)/isat_p);
        I(gate, vss) <+ i_n + i_p;
        I(gate, vss) <+ V(gate, vss)/r_first + c_first*ddt(V(gate, vss));
        I(gate, out) <+ c_miller*ddt(V(gate, out));

        // input-referred pair noise as current at the gate node
        I(gate, vss) <+ white_noise(gm_eff_n*gm_eff_n*white_n, "pair_n_white");
        I(gate, vss) <+ flicker_noise(gm_eff_n*gm_eff_n*flicker_n, 1, "pair_n_flicker");
        I(gate, vss) <+ white_noise(gm_eff_p*gm_eff_p*white_p, "pair_p_white");
        I(gate, vss) <+ flicker_noise(gm_eff_p*gm_eff_p*flicker_p, 1, "pair_p_flicker");

        // output stage, current limited, soft clamps a gap from each rail
        v_out = V(out, vss);
        i_drive = i_out_max*tanh(gm_out*V(gate, vss)/i_out_max);
        I(out, vss) <+ i_drive + g_out*(v_out - 0.5*supply) + c_out*ddt(v_out);
        i_rail = g_rail*rail_gap*(ln(1 + exp((v_out - supply + rail_gap)/rail_gap))
                 - ln(1 + exp((rail_gap - v_out)/rail_gap)));
        I(out, vss) <+ i_rail;

        // supply, reference and bias monitor
        I(vdd, vss) <+ i_quiescent;
        I(iref, vss) <+ V(iref, vss)/r_iref;
        I(ibias_out, vss) <+ monitor_on*i_monitor*tanh(V(ibias_out, vss)/v_monitor);
    end
endmodule
