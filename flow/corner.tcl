read_liberty $::env(CORNER_LIBERTY)
read_db $::env(ROUTED_ODB)

# parasitics
define_process_corner -ext_model_index 0 $::env(CORNER)
extract_parasitics -ext_model_file $::env(CORNER_RCX_RULES)
set spef $::env(CORNER_REPORTS)/$::env(CORNER).spef
write_spef $spef
read_spef $spef

# A load that the SDC sets after the SPEF is timed wrongly until the SPEF is read again, and the port
# budgets need the parasitics first to find the mean clock arrival.
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
read_spef $spef

# timing
set prefix $::env(CORNER_REPORTS)/$::env(CORNER)
report_checks -path_delay max -digits 3 > ${prefix}_setup.rpt
report_checks -path_delay min -digits 3 > ${prefix}_hold.rpt
check_setup -verbose > ${prefix}_check.rpt

# netlist
if {[info exists ::env(ROUTED_NETLIST)]} {
    set physical {}
    foreach library [[ord::get_db] getLibs] {
        foreach master [$library getMasters] {
            if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER}} {
                lappend physical [$master getName]
            }
        }
    }
    write_verilog -remove_cells $physical $::env(ROUTED_NETLIST)
}

# power
if {[info exists ::env(ACTIVITY_VCD)]} {
    read_vcd -scope slot_tb/controller $::env(ACTIVITY_VCD)
    report_activity_annotation > ${prefix}_activity.rpt
    report_power -digits 4 > ${prefix}_power.rpt
}
