current_design band_search

# CLOCKS
# OUT reaches about 2 GHz in band 0 at the fast corner, and 0.9 GHz at the slow one (1.08 V);
# the slack report times the first prescaler flop at each corner's own period (VCO_PERIOD_NS).
if {[info exists ::env(VCO_PERIOD_NS)]} {
  set vco_period $::env(VCO_PERIOD_NS)
} else {
  set vco_period 0.5
}
create_clock -name ref -period 25.0 [get_ports ref_clk]
create_clock -name vco -period $vco_period [get_ports vco_clk]

# The tree builder crashes on a generated clock at a divider's own output. So the flow builds
# the prescaled tree from a plain clock on the last stage's output, and the slack report on the
# routed design (STAGE_CLOCKS = 1) times every stage as a generated clock instead: each stage's
# toggle loop is then a clock used as data, against the stage before.
set last [get_pins {prescaler.pclk$_DFF_PN0_/Q}]
if {[info exists ::env(STAGE_CLOCKS)] && $::env(STAGE_CLOCKS)} {
  set stage0 [get_pins {prescaler.stage\[0\]$_DFF_PN0_/Q}]
  set stage1 [get_pins {prescaler.stage\[1\]$_DFF_PN0_/Q}]
  set stage2 [get_pins {prescaler.stage\[2\]$_DFF_PN0_/Q}]
  create_generated_clock -name stage0 -source [get_ports vco_clk] -divide_by 2 $stage0
  create_generated_clock -name stage1 -source $stage0 -divide_by 2 $stage1
  create_generated_clock -name stage2 -source $stage1 -divide_by 2 $stage2
  create_generated_clock -name pclk -source $stage2 -divide_by 2 $last
  set prescaled {vco stage0 stage1 stage2 pclk}
} else {
  create_clock -name pclk -period [expr {16 * $vco_period}] $last
  set prescaled {vco pclk}
}

# Only synchronisers cross between the reference and prescaled domains. The count is read two
# reference cycles after the synchronised done, long after its bits have settled.
set_clock_groups -asynchronous -group ref -group $prescaled

# PORTS
# start and the static settings come from the reference domain. Reset is asynchronous and
# released through a synchroniser in each domain; the prescaler's release needs no timing.
set_input_delay 5.0 -clock ref [get_ports {start window_cycles* settle_cycles* target*}]
set_output_delay 5.0 -clock ref [get_ports {b1 b0 hold done count*}]
set_false_path -from [get_ports rst_n]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
