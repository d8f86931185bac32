"""Block layer: the tx4 block through OpenROAD-flow-scripts, with kit DRC/LVS, STA and
gate-level simulation. The top of the stack. Run: python -m flintmux.block"""
