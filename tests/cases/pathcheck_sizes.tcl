# Driver sizes for the path check's tests

namespace eval sizes {
    variable drivers {
        spine_chain4 {
            N 4 h 2.0000
            real {1.0000 2.0000 4.0000 8.0000}
            pairs {1 2 4 8}
            error {+0.0000 +0.0000 +0.0000 +0.0000}
        }
    }
}
