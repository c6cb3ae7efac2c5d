# Driver sizes with a three-stage chain of two sizes

namespace eval sizes {
    variable drivers {
        spine_inv1 {
            N 1 h 63.8918
            real {3.2244}
            pairs {3}
            error {-0.2244}
        }
        spine_chain3 {
            N 3 h 3.9977
            real {3.2244 12.8903 51.5321}
            pairs {3 13}
            error {-0.2244 +0.1097 +0.4679}
        }
    }
}
