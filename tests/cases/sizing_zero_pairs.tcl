# Driver sizes with a stage of no pairs

namespace eval sizes {
    variable drivers {
        spine_chain2 {
            N 2 h 7.9932
            real {3.2244 25.7733}
            pairs {0 26}
            error {-3.2244 +0.2267}
        }
    }
}
