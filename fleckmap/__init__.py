"""fleckmap measurements: bit maps of the 16x16 array and the specification's figures on them.

A bit map is a text file of 16 lines of 16 characters '0' or '1', row 0 first, column 0 first.
"""
from .bitmap import MapError, read_map, parse_map, format_map, ROWS, COLS
from .metrics import ones_pct, hd_pct, hd_mean_pct, flips

__all__ = ["MapError", "read_map", "parse_map", "format_map", "ROWS", "COLS",
           "ones_pct", "hd_pct", "hd_mean_pct", "flips"]
