# flintmux_tx4 has a hand-built clock: two matched buffer branches from clk (one to
# the final serialiser, one to the divider) and the divider's ck4/ck4n. TritonCTS
# would re-buffer them (and cannot: the sinks are dont_touch), so the clock nets
# are hidden from it as special nets for the CTS step only; post_cts.tcl restores
# them so that the router routes them like any signal net.
# The clock nets are named by flintmux/block.py: clk, ck_*, ck4, ck4n.
set tx4_cts_hidden {}
set block [ord::get_db_block]
foreach n [$block getNets] {
  if {[string match "ck*" [$n getName]] || [$n getName] eq "clk"} {
    $n setSpecial
    lappend tx4_cts_hidden [$n getName]
  }
}
puts "flintmux_tx4: clock nets kept out of CTS: $tx4_cts_hidden"
