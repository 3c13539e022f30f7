#!/usr/bin/env python3
"""The DAC's resistor noise at SK from the noise totals that benches/dac.sp writes: the thermal noise of every
resistor inside the DAC, summed in power, whatever the instance names (the extraction renumbers devices)."""
import os
import re
import sys
from pathlib import Path

path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_totals.txt"
if not path.is_file():
    sys.exit(f"error: {path} is missing (benches/dac.sp writes it after its noise analysis)")
power, count = 0.0, 0
for line in path.read_text().splitlines():
    m = re.fullmatch(r"\s*onoise_total_r\.xdut\.(\S+)\s*=\s*(\S+)\s*", line)
    # each resistor's total; its _thermal and _1overf parts are already in it
    if m and not m.group(1).endswith(("_thermal", "_1overf")):
        power += float(m.group(2)) ** 2
        count += 1
if count == 0:
    sys.exit(f"error: {path} names no resistor of the DAC")
print(f"info: {count} resistors inside the DAC")
print(f"noise_res_uv = {1e6 * power ** 0.5:.6g}")
