"""flintmux: a transmit-cell kit for the IHP SG13G2 open PDK."""

__version__ = "0.1.0"
