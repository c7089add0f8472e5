# ---------------------------------------------------------------------------
# tables.py                reStructuredText tables of model results
# ---------------------------------------------------------------------------

import math


def rst_table(header, rows):
    cells = [[str(c) for c in header]] + [[str(c) for c in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(c.ljust(w) for c, w in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule]) + "\n"


def fmt(value, digits=1, scale=1e3):
    return "never" if not math.isfinite(value) else f"{value * scale:.{digits}f}"
