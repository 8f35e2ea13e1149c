# capshare's xschem rc: the sky130A kit's rc, plus this folder on the symbol search path.
# Use: xschem --rcfile xschem/xschemrc xschem/ota_cmfb_gatepair.sch
# PDK_ROOT (default /opt/pdk) and PDK (default sky130A) come from the environment.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} { set env(PDK_ROOT) /opt/pdk }
if {![info exists env(PDK)] || $env(PDK) eq {}} { set env(PDK) sky130A }
set capshare_kit_rc $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
if {![file isfile $capshare_kit_rc]} {
  puts stderr "Error: kit xschemrc not found: $capshare_kit_rc"
} else {
  source $capshare_kit_rc
}
# symbols of the project's own cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
# the kit rc opens a TCP listener for bespice; headless runs must not
unset -nocomplain bespice_listen_port
