# ----------------------------------------------------------------------------
# rst.py : reStructuredText simple tables
# ----------------------------------------------------------------------------
def table(header, rows):
    """The lines of a simple table, each column as wide as its widest cell."""
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]
