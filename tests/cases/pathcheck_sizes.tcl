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

    # stage count, skew factors, larger ratio to clkbuf_16 and finger counts
    variable skewed {
        spine_skew4 {
            N 4
            factors {1.0 0.25 2.5 0.25}
            ratio 0.7500
            nfet {1 4 2 8}
            pfet {1 1 5 2}
        }
    }
}
