# Driver sizes without a skewed driver

namespace eval sizes {
    # measured at tt, in fF
    variable cin_fF 8.1677
    variable load_fF 521.8490
    variable c_unit_fF 2.5331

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
}
