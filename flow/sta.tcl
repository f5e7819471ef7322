read_db $::env(STA_ODB)
foreach file $::env(STA_LIBERTY) {
  read_liberty $file
}
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== units"
report_units

puts "== annotation"
report_parasitic_annotation -report_unannotated

# outputs that drive nothing, such as those of the tree's dummy loads, carry no parasitics
puts "== unloaded outputs"
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if { ![$iterm isOutputSignal] } {
      continue
    }
    set net [$iterm getNet]
    if { $net == "NULL" || ([$net getITermCount] == 1 && [$net getBTermCount] == 0) } {
      puts "[$inst getName]/[[$iterm getMTerm] getName]"
    }
  }
}

puts "== setup"
report_checks -path_delay max -group_path_count 1 -digits 4

puts "== hold"
report_checks -path_delay min -group_path_count 1 -digits 4

puts "== end"
