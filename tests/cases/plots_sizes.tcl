# Driver sizes whose drawn pairs are the ideal ones for H = 81

namespace eval sizes {
    variable cin_fF 7.5
    variable load_fF 607.5
    variable c_unit_fF 2.5

    variable drivers {
        spine_inv1 {
            N 1 h 81.0
            real {3.0}
            pairs {3}
            error {+0.0}
        }
        spine_chain2 {
            N 2 h 9.0
            real {3.0 27.0}
            pairs {3 27}
            error {+0.0 +0.0}
        }
        spine_chain4 {
            N 4 h 3.0
            real {3.0 9.0 27.0 81.0}
            pairs {3 9 27 81}
            error {+0.0 +0.0 +0.0 +0.0}
        }
    }
}
