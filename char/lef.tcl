# LEF size reader

namespace eval lef {}

# Read a macro's width and height in um
proc lef::size {path cell} {
    if {![file exists $path]} {
        error "no LEF view at $path"
    }
    set text [bench::slurp $path]
    if {![regexp "(?:^|\n)MACRO\\s+$cell\\s*\n(.*?)\nEND\\s+$cell\\s*(?:\n|\$)" $text -> block]} {
        error "$path has no MACRO $cell"
    }
    if {![regexp -line "^\\s*SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $block -> width height]
            || ![bench::number $width] || ![bench::number $height] || $width <= 0 || $height <= 0} {
        error "$path gives no SIZE for $cell"
    }
    return [list $width $height]
}
