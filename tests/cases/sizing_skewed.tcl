# Driver sizes with the skewed driver

namespace eval sizes {
    # measured at tt, in fF
    variable cin_fF 8.1677
    variable load_fF 521.8490
    variable c_unit_fF 2.5331

    # the 8-pair slice's rising and falling lines and clkbuf_16's arrivals at row 63, at tt, in ps
    variable tau_rise_ps 25.0870
    variable intercept_rise_ps 11.2583
    variable tau_fall_ps 22.0695
    variable intercept_fall_ps 13.2805
    variable kit_rise_ps 479.0910
    variable kit_fall_ps 375.3260

    # stage count, stage effort, and each stage's real size, drawn size and rounding error in pairs
    variable drivers {
        spine_inv1 {
            N 1 h 63.8918
            real {3.2244}
            pairs {3}
            error {-0.2244}
        }
        spine_chain2 {
            N 2 h 7.9932
            real {3.2244 25.7733}
            pairs {3 26}
            error {-0.2244 +0.2267}
        }
        spine_chain3 {
            N 3 h 3.9977
            real {3.2244 12.8903 51.5321}
            pairs {3 13 52}
            error {-0.2244 +0.1097 +0.4679}
        }
        spine_chain4 {
            N 4 h 2.8272
            real {3.2244 9.1161 25.7733 72.8671}
            pairs {3 9 26 73}
            error {-0.2244 -0.1161 +0.2267 +0.1329}
        }
        spine_inv_large {
            N 1 h 7.9932
            real {25.7733}
            pairs {26}
            error {+0.2267}
        }
    }

    # stage count, stage effort, skew factors (pfet over nfet fingers), predicted
    # arrivals in ps and larger ratio to clkbuf_16, and each stage's real and drawn
    # finger counts and rounding errors
    variable skewed {
        spine_skew4 {
            N 4 f 2.4615
            factors {0.9 0.7 1.2 0.6}
            rise_ps 360.6 fall_ps 283.9 ratio 0.7564 duty_pct 23.8
            real_nfet {3.4547 9.5668 20.7783 83.6933}
            nfet {3 10 21 84}
            error_nfet {-0.4547 +0.4332 +0.2217 +0.3067}
            real_pfet {3.1092 6.6967 24.9339 50.2160}
            pfet {3 7 25 50}
            error_pfet {-0.1092 +0.3033 +0.0661 -0.2160}
        }
    }

    # stage count, NAND2 effort and A-pin capacitance in fF, path's H, F and
    # stage effort, and stages 2 on: real size, drawn size and rounding error in pairs
    variable gated {
        spine_gated_chain4 {
            N 4 g_nand2 1.3665 a_cin_fF 3.8749
            H 134.6742 F 184.0323 f 3.6832
            real {4.1231 15.1861 55.9331}
            pairs {4 15 56}
            error {-0.1231 -0.1861 +0.0669}
        }
    }
}
