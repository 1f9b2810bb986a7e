# ==========================================================================
# sta.tcl
# Timing and power of a routed block at each corner
# ==========================================================================

# Settings from the environment
foreach name {STA_RESULTS STA_CORNER STA_LIBS STA_OUTPUTS STA_CHAIN} {
    if {![info exists ::env($name)]} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}
set results $::env(STA_RESULTS)
set corner  $::env(STA_CORNER)

# ------------------------------------------------------------------
# Design
# ------------------------------------------------------------------
# One corner per run: with two corners defined, report_power gives
# zero for every instance at the second one.
foreach lib $::env(STA_LIBS) {
    read_liberty $lib
}

read_db   $results/6_final.odb
read_spef $results/6_final.spef
read_sdc  $results/6_final.sdc

# The chain is every logic instance whose name matches one of the
# patterns of STA_CHAIN. Spares and a block's other chain have ports of
# their own and are left out.
set chain {}
set masters {}
set cell_area 0.0
set units [[ord::get_db_block] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} {
        continue
    }
    set member 0
    foreach pattern $::env(STA_CHAIN) {
        if {[string match $pattern [$inst getName]]} {
            set member 1
        }
    }
    if {!$member} {
        continue
    }
    lappend chain [$inst getName]
    lappend masters [$master getName]
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}

if {[llength $chain] == 0} {
    puts stderr "sta.tcl: no instance matches $::env(STA_CHAIN)"
    exit 1
}

# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------
foreach name $chain master $masters {
    puts "chain instance $name $master"
}
puts "chain cell_area_um2 [format %.4f $cell_area]"

puts "corner $corner"
report_checks -path_delay max -to [get_ports $::env(STA_OUTPUTS)] \
    -group_path_count 100 -endpoint_path_count 1 \
    -format full -fields {slew cap input_pin} -digits 4
report_power -instances [get_cells $chain] -digits 4
puts "end"
