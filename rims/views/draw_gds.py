# Entry point for `klayout -zz -rd root=. -rd cell=NAME -rd out=FILE -r rims/views/draw_gds.py`.
# The variables root, cell and out come from -rd; klayout runs this file as a macro, not a module.
import sys

sys.path.insert(0, root)  # noqa: F821

from rims.sizes import make_cell  # noqa: E402
from rims.views.gds import Canvas  # noqa: E402

canvas = Canvas(cell)  # noqa: F821
make_cell(cell).draw(canvas)  # noqa: F821
canvas.write(out)  # noqa: F821
