# Driver sizes, cut off part way through

namespace eval sizes {
    variable drivers {
        spine_inv1 {
            N 1 h 63.8918
            real {3.2244}
            pairs {3}
