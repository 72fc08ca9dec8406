# ---------------------------------------------------------------------------
# sta.tcl  worst setup and hold slack per corner, routed chopgen
# ---------------------------------------------------------------------------
# run inside the ORFS environment: make ... run RUN_SCRIPT=<this file>
source $::env(SCRIPTS_DIR)/util.tcl

# libraries, one scene per entry of CORNERS
source $::env(SCRIPTS_DIR)/read_liberty.tcl

# routed design
read_db $::env(RESULTS_DIR)/6_final.odb

# source constraints, derate included
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# extracted parasitics, all scenes
read_spef $::env(RESULTS_DIR)/6_final.spef

# worst slack
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $min_max]
    if { abs($slack) > 1e6 } {
      error "no constrained $check path in corner $corner"
    }
    puts [format "slack %s %s %.4f" $corner $check $slack]
  }
}
