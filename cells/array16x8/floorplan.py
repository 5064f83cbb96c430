"""Organisation of array16x8: rows, columns, the replica cells on RWL, and the instance and port names."""

ROWS = 16
COLUMNS = 8
STRAP_AFTER = 7          # the strap row sits between rows 7 and 8

# Replica cells on RWL, counted from the top row down, so that the active ones
# sit at the far end of RBL and RWL from the periphery below the array.
REPLICA_ACTIVE = 2


def active_rows(active=REPLICA_ACTIVE):
    if not 1 <= active <= ROWS:
        raise ValueError(f"between 1 and {ROWS} replica cells can sit on RWL, not {active}")
    return set(range(ROWS - active, ROWS))


def bus(name, width):
    return [f"{name}[{index}]" for index in range(width)]


PORTS = [*bus("BL", COLUMNS), "RBL", *bus("WL", ROWS), *bus("W", ROWS), *bus("WB", ROWS), "RWL", "DWL", "VDD", "VSS"]


def cell_name(row, column):
    return f"xr{row}c{column}"


def replica_name(row):
    return f"xr{row}rep"


def dummy_name(column):
    return f"xdummy{column}"
