# sta: the routed devarc_seq at one Liberty corner with the flow's extracted RC
# STA_ODB, STA_LIB, STA_SDC, STA_SPEF: inputs; STA_DIR: the corner's folder

# load: the SDC with the built tree's propagated clock
read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

# parasitics: every driver of a net is annotated (the tree's dummy loads drive no net)
with_output_to_variable ann { report_parasitic_annotation -report_unannotated }
puts $ann
if {![regexp {Found 0 partially unannotated drivers} $ann]} { error "partly annotated drivers" }
foreach {- pin} [regexp -all -inline -line {^ (\S+)$} $ann] {
  if {[get_nets -quiet -of_objects [get_pins $pin]] ne "NULL"} { error "no parasitics on $pin" }
}

# nothing untimed (no unclocked flop, unconstrained endpoint, loop) and nothing beyond the
# Liberty's slew and load tables, where delays would be extrapolated
with_output_to_variable setup { check_setup -verbose }
if {[string trim $setup] ne ""} { puts $setup; error "check_setup warns" }
with_output_to_variable drv { report_check_types -max_slew -max_capacitance -violators }
if {[string trim $drv] ne ""} { puts $drv; error "slew or load beyond the Liberty's limits" }

# slack: the worst paths, then the worst setup (max) and hold (min) slack over every check
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# derate: the SDC as the timer holds it
write_sdc -no_timestamp $::env(STA_DIR)/applied.sdc
