# Row-and-channel floorplan for capshare's analog cells, driven by the sizing
# table (design/sizing.yaml).  Generic over the table: every size, net and
# unit count is read from it; a cell script only names which match groups
# share a row (cs::build_cell).
#
# Scheme (internal units, 0.005 um):
#   rows     one row per list of groups, all of one device type and body net,
#            inside one guard ring (p+ tap ring for nfets, n+ tap ring in an
#            n-well for pfets).  Each unit (one of the m parallel copies of a
#            device) has its own slot.  When fingers are too tall for the
#            ring's top and bottom sides to keep all diffusion within the
#            latch-up distance of a tap, a tap column separates every slot.
#   stubs    every unit brings S, G and D up as vertical met2 stubs, via1 on
#            its met1 bars, through the ring's top side into
#   channel  the routing channel above the row: one horizontal met3 track per
#            net used by the row (body included), via2 where a stub meets its
#            net's track.
#   spines   one vertical met2 spine per net at the left of all rows joins the
#            net's tracks in every channel (via2).  Port labels sit on the
#            spines of the port nets.
# The ring's body connection is a met2 stub from a via1 on its top side to
# the body net's track.

package require yaml

namespace eval cs {
    variable MODELS [dict create \
        sky130_fd_pr__nfet_01v8 n \
        sky130_fd_pr__pfet_01v8 p]
}

proc cs::is_num {x} {
    return [expr {[string is double -strict $x]}]
}

# Read and check the cell's entry of the sizing table; returns a dict
#   ports {..} devices {NAME {type L WF nf m d g s b group}} order {NAME..}
proc cs::read_table {path cell} {
    variable MODELS
    if {![file readable $path]} { error "sizing table $path not readable" }
    set fh [open $path r]; set txt [read $fh]; close $fh
    if {[catch {set top [::yaml::yaml2dict $txt]} e]} {
        error "sizing table $path does not parse as YAML: $e"
    }
    if {[catch {set c [dict get $top cells $cell]}]} {
        error "sizing table $path has no cells.$cell"
    }
    if {[catch {set ports [dict get $c ports]}] || [llength $ports] < 1} {
        error "cells.$cell.ports missing or empty"
    }
    foreach p $ports {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $p]} { error "bad port name '$p'" }
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} { error "repeated port in $ports" }
    if {[catch {set devs [dict get $c devices]}] || [dict size $devs] < 1} {
        error "cells.$cell.devices missing or empty"
    }
    set out [dict create]
    set order {}
    dict for {name d} $devs {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} { error "bad device name '$name'" }
        foreach k {model d g s b l w nf m group} {
            if {[catch {dict get $d $k} v] || $v eq "" || $v eq "null" || $v eq "~"} {
                error "device $name: field '$k' missing or empty"
            }
        }
        set model [dict get $d model]
        if {![dict exists $MODELS $model]} { error "device $name: unknown model '$model'" }
        foreach k {d g s b} {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $d $k]]} {
                error "device $name: bad net name '[dict get $d $k]' for $k"
            }
        }
        foreach k {l w} {
            set v [dict get $d $k]
            if {![is_num $v] || $v <= 0} { error "device $name: $k = '$v' is not a positive number" }
        }
        foreach k {nf m} {
            set v [dict get $d $k]
            if {![string is integer -strict $v] || $v < 1} {
                error "device $name: $k = '$v' is not a positive integer"
            }
        }
        set nf [dict get $d nf]
        set L [u [dict get $d l]]
        set WF [u [expr {double([dict get $d w]) / $nf}]]
        if {$L < 30} { error "device $name: l = [dict get $d l] um is below 0.15 um" }
        if {$WF < 84} { error "device $name: w/nf = [expr {[dict get $d w] / double($nf)}] um is below 0.42 um" }
        # drawn sizes sit on the 0.005 um grid; refuse a table whose sizes would
        # move by more than half of netgen's 1% tolerance when snapped to it
        set el [expr {abs($L / 200.0 - [dict get $d l]) / [dict get $d l]}]
        set ew [expr {abs($WF * $nf / 200.0 - [dict get $d w]) / [dict get $d w]}]
        if {$el > 0.005 || $ew > 0.005} {
            error "device $name: l or w/nf off the 0.005 um grid by more than 0.5%"
        }
        dict set out $name [dict create type [dict get $MODELS $model] model $model \
            L $L WF $WF nf $nf m [dict get $d m] \
            d [dict get $d d] g [dict get $d g] s [dict get $d s] b [dict get $d b] \
            group [dict get $d group]]
        lappend order $name
    }
    return [dict create ports $ports devices $out order $order]
}

# A dummy has every terminal on its body net.
proc cs::is_dummy {dev} {
    set b [dict get $dev b]
    return [expr {[dict get $dev d] eq $b && [dict get $dev g] eq $b && [dict get $dev s] eq $b}]
}

# Unit order of one match group.  With dummies or multi-unit devices the
# group is common-centroid in one dimension: one half is a round-robin of
# half of each device's units, the other half its mirror, odd units sit in
# the middle and dummies' units are split between the two ends.  Otherwise
# devices go side by side in table order.
proc cs::group_units {tab names} {
    set devs [dict get $tab devices]
    set dummies {}; set active {}
    set centroid 0
    foreach n $names {
        if {[is_dummy [dict get $devs $n]]} { lappend dummies $n; set centroid 1 } else { lappend active $n }
        if {[dict get $devs $n m] > 1} { set centroid 1 }
    }
    if {!$centroid} {
        set seq {}
        foreach n $names { for {set i 0} {$i < [dict get $devs $n m]} {incr i} { lappend seq $n } }
        return $seq
    }
    set half {}; set mid {}
    set left [dict create]
    foreach n $active {
        set m [dict get $devs $n m]
        dict set left $n [expr {$m / 2}]
        if {$m % 2} { lappend mid $n }
    }
    set more 1
    while {$more} {
        set more 0
        foreach n $active {
            if {[dict get $left $n] > 0} {
                lappend half $n
                dict incr left $n -1
                set more 1
            }
        }
    }
    set seq [concat $half $mid [lreverse $half]]
    set lend {}; set rend {}
    foreach n $dummies {
        set m [dict get $devs $n m]
        for {set i 0} {$i < $m} {incr i} {
            if {$i % 2 == 0} { lappend lend $n } else { set rend [linsert $rend 0 $n] }
        }
    }
    return [concat $lend $seq $rend]
}

# Build the whole cell into the cell being edited.
#   rowplan  list of rows, each a list of group names, bottom row first.
#            Groups of the table that the plan does not name get a row each.
# Returns a dict: rows (groups, units, ring box, tap columns per row), nets,
# spines and tracks (see the end of the proc).
proc cs::build_cell {tab rowplan} {
    variable RW; variable RGAP; variable SLOTGAP; variable STUBW; variable STUBP
    variable TRW; variable TRP; variable SPW; variable SPP; variable NWENC
    set devs [dict get $tab devices]
    set ports [dict get $tab ports]
    # box values in internal units (0.005 um); Magic's default is lambda
    snap internal

    # groups in table order
    set groups [dict create]
    foreach n [dict get $tab order] {
        dict lappend groups [dict get $devs $n group] $n
    }
    set plan {}
    set seen [dict create]
    foreach row $rowplan {
        set r {}
        foreach g $row {
            if {[dict exists $groups $g]} {
                if {[dict exists $seen $g]} { error "group $g named twice in the row plan" }
                dict set seen $g 1
                lappend r $g
            }
        }
        if {[llength $r]} { lappend plan $r }
    }
    dict for {g ns} $groups {
        if {![dict exists $seen $g]} { lappend plan [list $g] }
    }

    # nets: ports first (in order), then the others in table order
    set nets $ports
    foreach n [dict get $tab order] {
        foreach k {d g s b} {
            set net [dict get $devs $n $k]
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
    }
    set nnets [llength $nets]
    set spx [dict create]
    for {set i 0} {$i < $nnets} {incr i} { dict set spx [lindex $nets $i] [expr {$i * $SPP}] }
    set rowx0 [expr {$nnets * $SPP + 200}]

    set below [mos_below]; set above [mos_above]
    set ringy0 0
    set prevtop ""
    set tracks [dict create] ;# net -> list of {y0 y1}
    set xmax $rowx0
    set rowinfo {}
    foreach row $plan {
        # units of the row
        set units {}
        foreach g $row { set units [concat $units [group_units $tab [dict get $groups $g]]] }
        set t0 [dict get $devs [lindex $units 0] type]
        set b0 [dict get $devs [lindex $units 0] b]
        foreach n $units {
            if {[dict get $devs $n type] ne $t0 || [dict get $devs $n b] ne $b0} {
                error "row {$row}: devices of different type or body ($n)"
            }
        }
        set maxwf 0
        foreach n $units { set maxwf [expr {max($maxwf, [dict get $devs $n WF])}] }
        # latch-up: keep all diffusion within 14 um of a tap (LU.2/LU.3: 15 um)
        set vdist [expr {$maxwf / 2 + max($below, $above) + $RGAP}]
        set cols [expr {$vdist > 2800}]
        if {$prevtop ne ""} {
            set ringy0 [expr {max($ringy0, $prevtop + 360)}]
        }
        set y0 [expr {$ringy0 + $RW + $RGAP + $below}]
        set ringy1 [expr {$y0 + $maxwf + $above + $RGAP + $RW}]

        # slots
        set x [expr {$rowx0 + $RW + $RGAP}]
        set colx {}
        set stubs {} ;# list of {net x bar}
        set i 0
        foreach n $units {
            set d [dict get $devs $n]
            set dw [mos_diff_width [dict get $d L] [dict get $d nf]]
            set sw [expr {max($dw, 2 * $STUBP + $STUBW)}]
            if {$cols && $dw / 2 + $RGAP + $RW > 2800} {
                error "device $n: fingers [expr {[dict get $d WF] / 200.0}] um tall and unit [expr {$dw / 200.0}] um wide: no tap within the latch-up distance"
            }
            set info [mos_unit [dict get $d type] $x [expr {$x + $sw}] $y0 \
                          [dict get $d L] [dict get $d WF] [dict get $d nf]]
            set p [expr {($sw - $STUBW) / 2}]
            lappend stubs [list [dict get $d s] $x [dict get $info sbar]]
            lappend stubs [list [dict get $d g] [expr {$x + $p}] [dict get $info gbar]]
            lappend stubs [list [dict get $d d] [expr {$x + $sw - $STUBW}] [dict get $info dbar]]
            set x [expr {$x + $sw}]
            incr i
            if {$i < [llength $units]} {
                if {$cols} {
                    set x [expr {$x + $RGAP}]
                    lappend colx $x
                    set x [expr {$x + $RW + $RGAP}]
                } else {
                    set x [expr {$x + $SLOTGAP}]
                }
            }
        }
        set ringx1 [expr {$x + $RGAP + $RW}]
        # p+ tap ring around nfets, n+ tap ring (in an n-well) around pfets
        guard_ring [expr {$t0 eq "n" ? "p" : "n"}] $rowx0 $ringy0 $ringx1 $ringy1 $colx
        # body stub from the ring's top-left corner
        lappend stubs [list $b0 [expr {$rowx0 + ($RW - $STUBW) / 2}] \
                           [list [expr {$ringy1 - $RW}] $ringy1]]

        # channel above the row: one met3 track per net, in first-use order
        set rnets {}
        foreach s $stubs {
            set net [lindex $s 0]
            if {[lsearch -exact $rnets $net] < 0} { lappend rnets $net }
        }
        set chy0 [expr {$ringy1 + ($t0 eq "p" ? $NWENC : 0) + 100}]
        set ty [dict create]
        set k 0
        foreach net $rnets {
            dict set ty $net [expr {$chy0 + $k * $TRP}]
            incr k
        }
        set chtop [expr {$chy0 + ($k - 1) * $TRP + $TRW}]
        set trx1 [dict create]
        foreach s $stubs {
            lassign $s net sx bar
            set tcy [expr {[dict get $ty $net] + $TRW / 2}]
            rect m2 $sx [lindex $bar 0] [expr {$sx + $STUBW}] [expr {$tcy + 40}]
            via1_on_bar $sx $bar
            via2_at [expr {$sx + $STUBW / 2}] $tcy
            set e [expr {$sx + $STUBW + 10}]
            if {![dict exists $trx1 $net] || [dict get $trx1 $net] < $e} { dict set trx1 $net $e }
        }
        foreach net $rnets {
            set y [dict get $ty $net]
            rect m3 [dict get $spx $net] $y [dict get $trx1 $net] [expr {$y + $TRW}]
            via2_at [expr {[dict get $spx $net] + $SPW / 2}] [expr {$y + $TRW / 2}]
            dict lappend tracks $net [list $y [expr {$y + $TRW}]]
        }
        lappend rowinfo [dict create groups $row units $units ring [list $rowx0 $ringy0 $ringx1 $ringy1] cols $colx]
        set xmax [expr {max($xmax, $ringx1 + ($t0 eq "p" ? $NWENC : 0))}]
        set prevtop [expr {$ringy1 + ($t0 eq "p" ? $NWENC : 0)}]
        set ringy0 [expr {$chtop + 100}]
    }

    # spines
    foreach net $nets {
        if {![dict exists $tracks $net]} {
            error "net $net is used by no device"
        }
        set ys [dict get $tracks $net]
        set lo [lindex [lsort -integer -index 0 $ys] 0 0]
        set hi [lindex [lsort -integer -index 1 $ys] end 1]
        set x [dict get $spx $net]
        rect m2 $x $lo [expr {$x + $SPW}] $hi
        dict set spines $net [list $x $lo [expr {$x + $SPW}] $hi]
    }
    # port labels on the spines' top ends, ports made in table order; the
    # other nets get plain labels so that extracted netlists keep their names
    set idx 0
    foreach p $ports {
        lassign [dict get $spines $p] x0 lo x1 hi
        box values $x0 [expr {$hi - $TRW}] $x1 $hi
        label $p c m2
        incr idx
        port make $idx
        switch -- $p {
            VDD { port use power; port class bidirectional }
            VSS { port use ground; port class bidirectional }
            INP - INN - VCM - IBIAS { port use signal; port class input }
            OUTP - OUTN { port use signal; port class output }
            default { port use signal; port class bidirectional }
        }
    }
    foreach net $nets {
        if {[lsearch -exact $ports $net] >= 0} { continue }
        lassign [dict get $spines $net] x0 lo x1 hi
        box values $x0 [expr {$hi - $TRW}] $x1 $hi
        label $net c m2
    }
    # spines: net -> {x0 y0 x1 y1}; tracks: net -> list of {y0 y1} (each track runs
    # from the net's spine to its last stub)
    return [dict create rows $rowinfo nets $nets spines $spines tracks $tracks]
}
