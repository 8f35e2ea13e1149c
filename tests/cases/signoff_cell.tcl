# Magic Tcl: a small test cell for the sign-off tools (tests/test_signoff.py,
# tests/test_layoutcheck.py). Three MOS devices from the kit's device generators,
# each inside its generator-drawn tap ring, routed on met1/met2, with labelled ports.
#
#   MP1  OUT IN VDD VDD  pfet_01v8 W=2 L=0.5
#   MN1  OUT IN VSS VSS  nfet_01v8 W=1 L=0.5
#   MN2  OUT EN VSS VSS  nfet_01v8 W=1 L=0.5
#   ports in order: VDD VSS IN EN OUT   (reference netlist: signoff_cell.spice)
#
# The caller sets before sourcing this file:
#   outdir  folder for signoff_cell.gds and the .mag views
#   m1gap   (optional) the gap of the met1 arm below, in um, overriding the fault's
#   probe   (optional) "LAYER GAP": two shapes of LAYER drawn GAP um apart to the right
#           of the devices, for the DRC limit tests: poly, li (local interconnect), m2
#           (met2, each shape with a via1 and a met1 pad inside it) or via (two via1 contacts on
#           one met1 and met2 strip: the gap is between the contacts' drawn areas)
#   fault   one of: none      the clean cell
#                   m1space   the met1 arm from IN ends 0.10 um from the EN line
#                             (clean: 0.30 um; the limit is 0.14 um)
#                   short     a met1 bridge shorts IN to EN
#                   noring    MN2 drawn without its tap ring (guard 0)
#                   ringgap   a gap cut through the bottom side of MN2's tap ring
#                   ringnet   MN2's ring (and source) tied to EN instead of VSS
#                   ringkind  MN2 drawn without its ring, inside an n+ tap ring (no n-well)
#                   ringwell  MP1 drawn without its ring, inside an n+ tap ring that sits in
#                             an n-well of its own, apart from MP1's n-well
# Any Tcl error exits with status 1 (Magic otherwise exits 0 with stdin closed).

if {![info exists fault]} { set fault none }
if {![info exists outdir]} { set outdir . }

proc rect {x1 y1 x2 y2 layer} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc pin {x1 y1 x2 y2 layer name index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $index
}

proc place {gen name x y args} {
    box 0 0 0 0
    magic::gencell $gen $name {*}$args
    select cell $name
    set cdef [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    box 0 0 0 0
    getcell $cdef child 0 0 parent ${x}um ${y}um
    identify $name
}

if {[catch {
    cd $outdir
    # ringgap: the hierarchy is drawn in signoff_cell_hier and flattened into signoff_cell
    set cname signoff_cell
    if {$fault eq "ringgap"} { set cname signoff_cell_hier }
    load $cname -silent
    set ring2 1
    if {$fault in {noring ringkind}} { set ring2 0 }
    set ringp 1
    if {$fault eq "ringwell"} { set ringp 0 }

    # Devices: nfets gate-contacted on top only, the pfet on the bottom only, so the
    # source strips run straight to the ring's met1 bar. place puts the generated
    # cell's origin at (x, y); the coordinates below are those of the generated
    # cells (nfet: source strip x -0.51..-0.28, drain 0.28..0.51, y -0.655..0.345,
    # gate pad y 0.505..0.735, ring bar y -1.245..-1.015; pfet: strips y -0.82..1.18,
    # gate pad y -1.255..-1.025, ring bar y 1.54..1.77).
    place sky130::sky130_fd_pr__nfet_01v8 MN1 0 0 w 1 l 0.5 nf 1 botc 0 viagb 100
    place sky130::sky130_fd_pr__nfet_01v8 MN2 3 0 w 1 l 0.5 nf 1 botc 0 viagb 100 guard $ring2
    place sky130::sky130_fd_pr__pfet_01v8 MP1 0 5 w 2 l 0.5 nf 1 topc 0 viagt 100 guard $ringp
    if {$fault eq "ringkind"} {
        # an n+ tap ring (outside any n-well) round MN2's diffusion
        rect 1.90 -1.30 4.10 -1.00 nsd
        rect 1.90 0.80 4.10 1.10 nsd
        rect 1.90 -1.30 2.20 1.10 nsd
        rect 3.80 -1.30 4.10 1.10 nsd
    }
    if {$fault eq "ringwell"} {
        # an n-well loop of its own, 0.6 um or more from MP1's n-well, carrying an n+ tap
        # ring round MP1
        rect -1.90 2.90 1.90 3.50 nwell
        rect -1.90 7.00 1.90 7.60 nwell
        rect -1.90 2.90 -1.30 7.60 nwell
        rect 1.30 2.90 1.90 7.60 nwell
        rect -1.70 3.10 1.70 3.30 nsd
        rect -1.70 7.20 1.70 7.40 nsd
        rect -1.70 3.10 -1.50 7.40 nsd
        rect 1.50 3.10 1.70 7.40 nsd
    }

    # VSS: sources down to the ring bars, bars joined.
    rect -0.51 -1.245 -0.28 -0.655 metal1
    rect 2.49 -1.245 2.72 -0.655 metal1
    if {$fault eq "ringnet"} {
        # MN2's ring bar is kept apart from VSS and routed round to the EN line.
        rect -0.94 -1.245 1.50 -1.015 metal1
        rect 2.06 -1.245 4.40 -1.015 metal1
        rect 4.17 -1.245 4.40 2.73 metal1
        rect 2.885 2.50 4.40 2.73 metal1
    } else {
        rect -0.94 -1.245 3.94 -1.015 metal1
    }
    pin -0.94 -1.245 -0.60 -1.015 metal1 VSS 2

    # VDD: pfet source up to its ring bar.
    rect -0.51 6.18 -0.28 6.77 metal1
    pin -0.94 6.54 -0.60 6.77 metal1 VDD 1

    # IN: MN1 top gate pad to MP1 bottom gate pad.
    rect -0.115 0.505 0.115 3.975 metal1
    pin -0.115 3.0 0.115 3.2 metal1 IN 3
    # EN: MN2 top gate pad up to y = 2.73.
    rect 2.885 0.505 3.115 2.73 metal1
    pin 2.885 2.3 3.115 2.5 metal1 EN 4

    # Arm from IN toward the EN line: gap 0.30 um clean, 0.10 um for the spacing fault.
    set gap 0.30
    if {$fault eq "m1space"} { set gap 0.10 }
    if {[info exists m1gap]} { set gap $m1gap }
    rect 0.115 1.60 [expr {2.885 - $gap}] 1.83 metal1
    if {$fault eq "short"} {
        rect 0.115 2.00 2.885 2.23 metal1
    }

    # OUT: drains to met2 through via1, with met1 and met2 pads round each via.
    foreach {x y} {0.395 -0.155 3.395 -0.155 0.395 5.18} {
        rect [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] metal1
        rect [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] metal2
        rect [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] via1
    }
    rect 0.235 -0.315 3.555 0.005 metal2
    rect 0.235 -0.315 0.555 5.34 metal2
    pin 1.5 -0.315 1.8 0.005 metal2 OUT 5

    if {[info exists probe]} {
        lassign $probe player pgap
        set x0 6.0
        set x1 [expr {$x0 + 0.5}]
        set x2 [expr {$x1 + $pgap}]
        set x3 [expr {$x2 + 0.5}]
        switch $player {
            poly { rect $x0 0 $x1 1.0 poly ; rect $x2 0 $x3 1.0 poly }
            li   { rect $x0 0 $x1 1.0 locali ; rect $x2 0 $x3 1.0 locali }
            m2   {
                rect $x0 0 $x1 1.0 metal2 ; rect $x2 0 $x3 1.0 metal2
                foreach xa [list $x0 $x2] {
                    rect [expr {$xa + 0.09}] 0.34 [expr {$xa + 0.41}] 0.66 metal1
                    rect [expr {$xa + 0.12}] 0.37 [expr {$xa + 0.38}] 0.63 via1
                }
            }
            via  {
                set x3 [expr {$x0 + 0.52 + $pgap}]
                rect [expr {$x0 - 0.2}] -0.2 [expr {$x3 + 0.2}] 0.46 metal1
                rect [expr {$x0 - 0.2}] -0.2 [expr {$x3 + 0.2}] 0.46 metal2
                rect $x0 0 [expr {$x0 + 0.26}] 0.26 via1
                rect [expr {$x3 - 0.26}] 0 $x3 0.26 via1
            }
            default { error "unknown probe layer $player" }
        }
    }

    select top cell
    writeall force
    if {$fault eq "ringgap"} {
        # Flatten, then erase every layer over a 0.4 um slot through the bottom
        # side of MN2's ring (tap, licon, li, mcon and the met1 bar).
        flatten signoff_cell
        load signoff_cell
        box 2.8um -1.30um 3.2um -0.98um
        erase
        gds write signoff_cell.gds
    } else {
        gds write signoff_cell.gds
    }
} err]} {
    puts stderr "signoff_cell.tcl: $err"
    exit 1
}
quit -noprompt
