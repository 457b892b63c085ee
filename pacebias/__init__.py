"""Bias circuit sizing for sky130"""

__version__ = "0.1.0"
