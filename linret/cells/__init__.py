"""The cells linret builds, by name."""
from . import gc3t, pin_probe

# name -> (module); each module has a params record and build(grid, params)
CELLS = {"gc3t": gc3t, "pin_probe": pin_probe}
