// ba24 branch, behavioural two-port

`include "disciplines.vams"

module ba24_branch(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;

    // Interstage node and the inductor currents, each held as a node potential
    electrical mid, il_in, il_mid, il_out;

    // Branch enable, 1 on and 0 off
    (* type = "instance" *) parameter integer enable = 1 from [0:1];

    // Input tank, enabled and disabled
    (* units = "S" *) parameter real g_in = 1m;
    (* units = "F" *) parameter real c_in = 100f;
    (* units = "H" *) parameter real l_in = 0.4n exclude 0;
    (* units = "S" *) parameter real g_in_off = 1m;
    (* units = "F" *) parameter real c_in_off = 100f;
    (* units = "H" *) parameter real l_in_off = 0.4n exclude 0;

    // Output tank, enabled and disabled
    (* units = "S" *) parameter real g_out = 1m;
    (* units = "F" *) parameter real c_out = 100f;
    (* units = "H" *) parameter real l_out = 0.4n exclude 0;
    (* units = "S" *) parameter real g_out_off = 1m;
    (* units = "F" *) parameter real c_out_off = 100f;
    (* units = "H" *) parameter real l_out_off = 0.4n exclude 0;

    // Interstage tank of the two-stage cascade, driven by V(in)/r_mid so that
    // its gain is -1 at resonance and gm alone sets the branch transconductance
    (* units = "Ohm" *) parameter real r_mid = 100 from (0:inf);
    (* units = "F" *) parameter real c_mid = 100f;
    (* units = "H" *) parameter real l_mid = 0.4n exclude 0;

    // Output transconductance and its current limit
    (* units = "S" *) parameter real gm = 50m;
    (* units = "A" *) parameter real i_max = 10m from (0:inf);

    // Feedback from output to input
    (* units = "S" *) parameter real g_fb = 0;
    (* units = "F" *) parameter real c_fb = 0;

    real on, gin, cin, lin, gout, cout, lout;

    analog begin
        on = enable;
        gin = enable ? g_in : g_in_off;
        cin = enable ? c_in : c_in_off;
        lin = enable ? l_in : l_in_off;
        gout = enable ? g_out : g_out_off;
        cout = enable ? c_out : c_out_off;
        lout = enable ? l_out : l_out_off;

        // Input tank
        I(in, vss) <+ gin*V(in, vss) + ddt(cin*V(in, vss)) + V(il_in);
        I(il_in) <+ ddt(lin*V(il_in)) - V(in, vss);

        // Interstage tank
        I(mid, vss) <+ on*V(in, vss)/r_mid + V(mid, vss)/r_mid + ddt(c_mid*V(mid, vss)) + V(il_mid);
        I(il_mid) <+ ddt(l_mid*V(il_mid)) - V(mid, vss);

        // Output tank and limited transconductance
        I(out, vss) <+ on*i_max*tanh(gm*V(mid, vss)/i_max) + gout*V(out, vss) + ddt(cout*V(out, vss)) + V(il_out);
        I(il_out) <+ ddt(lout*V(il_out)) - V(out, vss);

        // Feedback
        I(in, out) <+ on*(g_fb*V(in, out) + ddt(c_fb*V(in, out)));
    end
endmodule
