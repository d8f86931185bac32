# Damages planted by tests into copies (never into the committed files): what is replaced by what.
# tests/test_views.py reads these; each must be caught by the check named in `caught_by`.

[specify_hold_d1]
file = "cells/flintmux_sermux_1/flintmux_sermux_1.v"
old = "\t\t$hold(negedge CK, D1, 0.0);\n"
new = ""
caught_by = "specify vs Liberty"

[specify_path_d1]
file = "cells/flintmux_sermux_1/flintmux_sermux_1.v"
old = "\t\t(negedge CK => (Y +: D1)) = (0.0, 0.0);\n"
new = ""
caught_by = "specify vs Liberty"

[specify_extra_path]
file = "cells/flintmux_mux2tg_1/flintmux_mux2tg_1.v"
old = "\t\t(S => X) = (0.0, 0.0);\n"
new = "\t\t(S => X) = (0.0, 0.0);\n\t\t(posedge S => (X +: A0)) = (0.0, 0.0);\n"
caught_by = "specify vs Liberty"

[function_a0_a1]
file = "cells/flintmux_mux2tg_1/flintmux_mux2tg_1_typ_1p20V_25C.lib"
old = 'function : "(!S&A0) | (S&A1)";'
new = 'function : "(!S&A1) | (S&A0)";'
caught_by = "Liberty function vs Verilog"

[function_three_state]
file = "lib/flintmux_typ_1p20V_25C.lib"
old = 'three_state : "TE_B";'
new = 'three_state : "!TE_B";'
caught_by = "Liberty function vs Verilog"

[function_sermux_edge]
file = "cells/flintmux_sermux_1/flintmux_sermux_1_slow_1p08V_125C.lib"
old = 'clocked_on : "!CK";'
new = 'clocked_on : "CK";'
caught_by = "Liberty function vs Verilog"

[template_rail_width]
file = "template/flintmux.toml"
old = "rail_width  = 0.44"
new = "rail_width  = 0.40"
caught_by = "LEF committed vs regenerated (after make build), template rail vs kit"
