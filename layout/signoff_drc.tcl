# Magic Tcl for capshare sign-off: full-style DRC of one cell, errors written to a report.
# The caller (capshare/signoff.py) sets before sourcing this file:
#   so_input   absolute path of a .gds or .mag file
#   so_top     top cell name
#   so_report  absolute path of the report to write
# Report lines (tab separated):
#   STYLE <current drc style>
#   ERROR <rule text> <x1 y1 x2 y2 in microns>     one line per error box
#   COUNT <number of ERROR lines>
#   END
# A Tcl error exits with status 1; the report then lacks its END line.

if {[catch {
    source [file join [file dirname [info script]] signoff_load.tcl]
    so_load $so_input $so_top
    drc style drc(full)
    set style [drc list style]
    drc check
    drc catchup
    units microns
    select top cell
    set errs [drc listall why]
    set fh [open $so_report w]
    puts $fh "STYLE\t$style"
    set n 0
    foreach {why boxes} $errs {
        regsub -all {[\t\n]} $why " " why
        foreach b $boxes {
            puts $fh "ERROR\t$why\t$b"
            incr n
        }
    }
    puts $fh "COUNT\t$n"
    puts $fh "END"
    close $fh
} err]} {
    puts stderr "signoff_drc.tcl: $err"
    exit 1
}
quit -noprompt
