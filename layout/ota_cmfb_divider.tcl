# ota_cmfb_divider: folded-cascode fully differential OTA with CMFB by source followers,
# a resistive divider and an error amplifier, drawn from the sizing table.
#
# Run by capshare/layout.py:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/ota_cmfb_divider.tcl </dev/null
# with the environment variables
#   CAPSHARE_SIZING  the sizing table (design/sizing.yaml or a copy)
#   CAPSHARE_OUT     the output folder (build/ota_cmfb_divider)
# It writes ota_cmfb_divider.mag and ota_cmfb_divider.gds there.  Any Tcl
# error exits Magic with status 1 (Magic would otherwise exit 0 with stdin
# closed).

if {[catch {
    set cell ota_cmfb_divider
    set here [file dirname [file normalize [info script]]]
    source [file join $here devices.tcl]
    source [file join $here floorplan.tcl]
    foreach v {CAPSHARE_SIZING CAPSHARE_OUT} {
        if {![info exists ::env($v)]} { error "environment variable $v not set" }
    }
    set tab [cs::read_table $::env(CAPSHARE_SIZING) $cell]
    file mkdir $::env(CAPSHARE_OUT)
    cd $::env(CAPSHARE_OUT)

    # Rows, bottom first: nfet bias (with the followers' sinks), sinks and cascodes, the
    # input pair with the error amplifier's nmos mirror load, the lvt source followers
    # (the replica in the middle), the divider's resistors (segments interleaved, dummies
    # at the ends), the error amplifier's lvt pfet pair in its own n-well on its common
    # source CTE, the pfet cascodes and bias, the top sources, then the Miller capacitors.
    set rowplan {
        {nbias}
        {nsink ncas}
        {inpair cmload}
        {follow}
        {divider}
        {eamp}
        {pcas pbias}
        {ptop}
        {ccomp cbyp}
    }
    # the driver removes stale views first, so this starts an empty cell
    load $cell -silent
    set info [cs::build_cell $tab $rowplan]
    select top cell
    set bb [box values]
    puts "CAPSHARE bbox_internal = $bb"
    foreach r [dict get $info rows] {
        puts "CAPSHARE row [dict get $r groups] ([dict get $r kind]): [dict get $r units]"
        if {[dict exists $r segs]} { puts "CAPSHARE segments [dict get $r segs]" }
    }
    save $cell
    gds write $cell
} err]} {
    puts stderr "CAPSHARE layout error: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
