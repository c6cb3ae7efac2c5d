# Driver sizes with a fraction of a pair

namespace eval sizes {
    variable drivers {
        spine_chain3 {
            N 3 h 3.9977
            real {3.2244 12.8903 51.5321}
            pairs {3 12.89 52}
            error {-0.2244 +0.1097 +0.4679}
        }
    }
}
