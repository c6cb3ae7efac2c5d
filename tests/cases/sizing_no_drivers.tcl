# Driver sizes without the drivers variable

namespace eval sizes {
    variable cin_fF 8.1677
    variable load_fF 521.8490
    variable c_unit_fF 2.5331
}
