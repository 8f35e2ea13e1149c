# Magic Tcl for capshare sign-off: load one cell from a .gds or .mag file, check that it is
# the named top cell and not empty, and select it expanded. Sourced by signoff_drc.tcl and
# signoff_extract.tcl; errors propagate to their catch, which exits Magic with status 1.

proc so_load {input top} {
    drc off
    if {[string match -nocase *.gds $input]} {
        gds read $input
        if {[lsearch -exact [cellname list allcells] $top] < 0} {
            error "cell $top is not in $input"
        }
        load $top
    } else {
        addpath [file dirname $input]
        load [file rootname [file tail $input]]
        if {[cellname list self] ne $top} {
            error "loaded cell [cellname list self] is not $top"
        }
    }
    select top cell
    expand
    set bb [box values]
    if {[lindex $bb 0] >= [lindex $bb 2] || [lindex $bb 1] >= [lindex $bb 3]} {
        error "cell $top is empty"
    }
}
