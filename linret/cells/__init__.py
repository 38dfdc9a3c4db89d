"""The cells linret builds, by name."""
from . import column, gc3t, pin_probe, rbl_pre, sense_inv, wdrv

# name -> (module); each module has a params record and build(grid, params)
CELLS = {"gc3t": gc3t, "pin_probe": pin_probe, "wdrv": wdrv, "rbl_pre": rbl_pre, "sense_inv": sense_inv,
         "column": column}
