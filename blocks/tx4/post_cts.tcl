# flintmux_tx4: undo pre_cts.tcl (clock nets back to ordinary signal nets).
set block [ord::get_db_block]
set n_restored 0
foreach n [$block getNets] {
  if {[$n isSpecial] && ([string match "ck*" [$n getName]] || [$n getName] eq "clk")} {
    $n clearSpecial
    incr n_restored
  }
}
puts "flintmux_tx4: $n_restored clock nets restored after CTS"
