"""The library's cells, by name."""

from rims.cells.cts_nmos import CtsNmos

CELLS = {cell.name: cell for cell in (CtsNmos,)}
