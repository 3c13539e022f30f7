from .bitmap import MapError, read_map, parse_map, format_map, ROWS, COLS
from .metrics import ones_pct, hd_pct, hd_mean_pct, flips

__all__ = ["MapError", "read_map", "parse_map", "format_map", "ROWS", "COLS",
           "ones_pct", "hd_pct", "hd_mean_pct", "flips"]
