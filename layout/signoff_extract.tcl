# Magic Tcl for capshare sign-off: extraction of one cell.
# The caller (capshare/signoff.py) sets before sourcing this file:
#   so_input  absolute path of a .gds or .mag file
#   so_top    top cell name
#   so_out    absolute path of the SPICE netlist to write
#   so_mode   lvs  -> extract all; ext2spice lvs; ext2spice -o so_out
#             pex  -> flatten into <top>_flat first, then R+C extraction:
#                     extract do local; extract all; extresist tolerance 10;
#                     extresist all; ext2spice lvs; ext2spice cthresh 0;
#                     ext2spice extresist on; ext2spice -o so_out
#                     (ext2spice lvs resets cthresh, so cthresh is set after it)
# Working files (.ext, .res.ext, .sim) go to the current folder, the caller's run folder.
# A Tcl error exits with status 1; on success the last line printed is SIGNOFF_EXTRACT_DONE.

if {[catch {
    source [file join [file dirname [info script]] signoff_load.tcl]
    so_load $so_input $so_top
    if {$so_mode eq "lvs"} {
        extract all
        ext2spice lvs
        ext2spice -o $so_out
    } elseif {$so_mode eq "pex"} {
        flatten ${so_top}_flat
        load ${so_top}_flat
        select top cell
        extract do local
        extract all
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
        ext2spice -o $so_out
    } else {
        error "so_mode must be lvs or pex, not $so_mode"
    }
    puts "SIGNOFF_EXTRACT_DONE"
} err]} {
    puts stderr "signoff_extract.tcl: $err"
    exit 1
}
quit -noprompt
