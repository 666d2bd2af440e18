# ------------------------------------------------------------------
# __init__.py   helpers shared by the block sizing scripts
# ------------------------------------------------------------------


def snap(width, grid):
    """Round a size to the netlist's grid, two decimals."""
    return round(round(width / grid) * grid, 2)


def fet(width, length):
    return {"W": width, "L": length}
