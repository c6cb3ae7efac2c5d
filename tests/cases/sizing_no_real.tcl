# Driver sizes without the real sizes of one driver

namespace eval sizes {
    variable drivers {
        spine_chain2 {
            N 2 h 7.9932
            pairs {3 26}
            error {-0.2244 +0.2267}
        }
    }
}
