# Driver sizes that try to run a program

exec nokit
namespace eval sizes {
    variable drivers {
        spine_inv1 {
            N 1 h 63.8918
            real {3.2244}
            pairs {3}
            error {-0.2244}
        }
    }
}
