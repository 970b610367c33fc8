# Post-CTS step of the sequencer's flow: the stock tree builder always adds a leaf level under its
# root buffer, even for nine registers. Each leaf buffer is taken out and its registers are moved
# to the root buffer's output, which saves about 0.23 ns at the slow corner on the code outputs'
# arrival after the reference edge. Timing is then repaired and the cells legalised again.
set block [ord::get_db_block]
set leaves {}
foreach inst [$block getInsts] {
  if {[string match clkbuf_1_* [$inst getName]]} {
    lappend leaves $inst
  }
}
if {[llength $leaves] == 0} {
  error "no leaf clock buffer clkbuf_1_* to take out"
}
foreach leaf $leaves {
  set input [[$leaf findITerm A] getNet]
  set output [[$leaf findITerm X] getNet]
  foreach iterm [$output getITerms] {
    if {[$iterm getInst] ne $leaf} {
      $iterm disconnect
      $iterm connect $input
    }
  }
  odb::dbInst_destroy $leaf
  odb::dbNet_destroy $output
}
puts "one_level_clock: took out [llength $leaves] leaf clock buffers"

estimate_parasitics -placement
repair_timing_helper
detailed_placement
