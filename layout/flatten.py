import sys

import klayout.db as db

source, top, target = sys.argv[1:4]
layout = db.Layout()
layout.read(source)
cell = layout.cell(top)
if cell is None:
    sys.exit(f"{source} has no cell {top}")
# labels below the top would name nets twice
for index in cell.called_cells():
    for layer in layout.layer_indexes():
        layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
cell.flatten(True)
layout.write(target)
