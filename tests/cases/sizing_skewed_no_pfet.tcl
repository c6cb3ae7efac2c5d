# Driver sizes with a skewed driver of no pfet counts

namespace eval sizes {
    variable skewed {
        spine_skew4 {
            N 4 f 2.4615
            factors {0.9 0.7 1.2 0.6}
            rise_ps 360.6 fall_ps 283.9 ratio 0.7564 duty_pct 23.8
            real_nfet {3.4547 9.5668 20.7783 83.6933}
            nfet {3 10 21 84}
            error_nfet {-0.4547 +0.4332 +0.2217 +0.3067}
            real_pfet {3.1092 6.6967 24.9339 50.2160}
            error_pfet {-0.1092 +0.3033 +0.0661 -0.2160}
        }
    }
}
