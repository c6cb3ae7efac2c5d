# Driver sizes with an empty drivers variable

namespace eval sizes {
    variable drivers {}
}
