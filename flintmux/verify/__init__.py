"""Verification layer: the kit's DRC and LVS and Magic extraction (kit), extracted SPICE
against the Verilog model (funcsim), damaged copies (damage), kit-cell XOR (xor) and
Verilog lint (vlint). Uses the layout layer only."""
