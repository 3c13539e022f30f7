import sys
import xml.etree.ElementTree as ET

# the number of faults in a report of the kit's KLayout deck; exit 1 unless it is a whole report of that cell
report, top = sys.argv[1:3]
try:
    root = ET.parse(report).getroot()
except (OSError, ET.ParseError):
    sys.exit(1)
rules = {entry.findtext("name") for entry in root.iterfind(".//categories/category")}
if root.findtext("top-cell") != top or not {"poly.1a", "m5.1", "m1_OFFGRID"} <= rules:
    sys.exit(1)
print(len(list(root.iterfind("items/item"))))
