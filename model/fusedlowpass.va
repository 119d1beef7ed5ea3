// fusedlowpass: gm-C biquad of four tanh transconductors, C1, C2 and the output follower

`include "constants.vams"
`include "disciplines.vams"

module fusedlowpass_model(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    electrical va, vb, vc, vo, drive, reference_filtered;

    // transconductors, all four alike
    parameter real gm = 131e-9 from (0:inf);
    parameter real linear_range = 80e-3 from (0:inf);
    parameter real input_offset = 0;
    parameter real conductance_o = 0 from [0:inf);
    parameter real conductance_x = 0 from [0:inf);
    parameter real port_level = 0.4;
    parameter real noise_o_white = 0 from [0:inf);
    parameter real noise_o_corner = 0 from [0:inf);
    parameter real noise_x_white = 0 from [0:inf);
    parameter real noise_x_corner = 0 from [0:inf);

    // VCM's own noise, which reaches IN through the front end: white, flicker, and the thermal
    // noise that REF's filter passes through its pole, reference_noise_filtered times the white
    // level below the pole
    parameter real reference_noise_white = 0 from [0:inf);
    parameter real reference_noise_corner = 0 from [0:inf);
    parameter real reference_noise_filtered = 0 from [0:inf);
    parameter real reference_noise_pole = 1 from (0:inf);

    // capacitors
    parameter real c1 = 295e-12 from (0:inf);
    parameter real c2 = 148e-12 from (0:inf);

    // output follower
    parameter real follower_offset = 0.27;
    parameter real follower_gain = 1 from (0:inf);
    parameter real follower_reference = 0.4;
    parameter real follower_noise_white = 0 from [0:inf);
    parameter real follower_noise_corner = 0 from [0:inf);
    parameter real follower_conductance = 1e-6 from (0:inf);

    real limit, in_va, rep_vc, c2_vb, out_vo;

    analog begin
        // Each follower puts limit tanh(...) into O and the same current out of X, less the
        // ports' own conductances about the level at which they were fitted.
        limit = gm * linear_range;
        in_va = limit * tanh((V(drive, vss) - V(va, vss) - input_offset) / linear_range);
        rep_vc = limit * tanh((V(vo, vss) - V(vc, vss) - input_offset) / linear_range);
        c2_vb = limit * tanh((V(vc, vss) - V(vb, vss) - input_offset) / linear_range);
        out_vo = limit * tanh((V(va, vss) - V(vo, vss) - input_offset) / linear_range);

        // The input is referred to VCM, so VCM's noise adds to IN ahead of XIN.
        // The filtered part is a noise current into 1 S and 1 / (2 pi pole) F.
        I(reference_filtered, vss) <+ V(reference_filtered, vss)
                                      + ddt(V(reference_filtered, vss)) / (2 * `M_PI * reference_noise_pole);
        I(reference_filtered, vss) <+ white_noise(reference_noise_white * reference_noise_filtered, "reference_filtered");
        V(drive, in) <+ V(reference_filtered, vss)
                        + white_noise(reference_noise_white, "reference_white")
                        + flicker_noise(reference_noise_white * reference_noise_corner, 1, "reference_flicker");

        // XIN: P = IN, O = VA, X = VC
        I(vss, va) <+ in_va - conductance_o * (V(va, vss) - port_level);
        I(vss, vc) <+ -in_va - conductance_x * (V(vc, vss) - port_level);
        // XREP: P = VO, O = VC
        I(vss, vc) <+ rep_vc - conductance_o * (V(vc, vss) - port_level);
        // XC2: P = VC, O = VB
        I(vss, vb) <+ c2_vb - conductance_o * (V(vb, vss) - port_level);
        // XOUT: P = VA, O = VO
        I(vss, vo) <+ out_vo - conductance_o * (V(vo, vss) - port_level);

        // transconductor noise at O, and at the X of XIN, the only X that reaches a node
        I(vss, va) <+ white_noise(noise_o_white, "xin_white") + flicker_noise(noise_o_white * noise_o_corner, 1, "xin_flicker");
        I(vss, vc) <+ white_noise(noise_x_white, "xin_x_white") + flicker_noise(noise_x_white * noise_x_corner, 1, "xin_x_flicker");
        I(vss, vc) <+ white_noise(noise_o_white, "xrep_white") + flicker_noise(noise_o_white * noise_o_corner, 1, "xrep_flicker");
        I(vss, vb) <+ white_noise(noise_o_white, "xc2_white") + flicker_noise(noise_o_white * noise_o_corner, 1, "xc2_flicker");
        I(vss, vo) <+ white_noise(noise_o_white, "xout_white") + flicker_noise(noise_o_white * noise_o_corner, 1, "xout_flicker");

        // C1 from VO to VSS, C2 from VA to VB
        I(vo, vss) <+ c1 * ddt(V(vo, vss));
        I(va, vb) <+ c2 * ddt(V(va, vb));

        // output follower as a Norton source, so that its noise is a current over its conductance
        I(out, vss) <+ follower_conductance * (V(out, vss) - follower_offset - follower_reference
                       - follower_gain * (V(vo, vss) - follower_reference));
        I(vss, out) <+ white_noise(follower_noise_white * follower_conductance * follower_conductance, "follower_white")
                       + flicker_noise(follower_noise_white * follower_noise_corner * follower_conductance * follower_conductance, 1, "follower_flicker");
    end
endmodule
