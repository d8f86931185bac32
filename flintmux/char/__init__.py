"""Characterization layer: our own ngspice runs on extracted netlists (core), written as
Liberty through flintmux.views.liberty; PRBS stimuli (prbs). Run: python -m flintmux.char"""
