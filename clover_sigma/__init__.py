"""Local-mismatch characterisation of sky130 standard cells into Liberty with LVF tables."""

__version__ = "0.1.0"
