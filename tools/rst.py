"""reStructuredText for the report tools."""


def csv_table(header, rows):
    """Print a csv-table directive with one quoted line a row."""
    print(".. csv-table::")
    print("   :header: " + ", ".join(f'"{cell}"' for cell in header))
    print()
    for cells in rows:
        print("   " + ", ".join(f'"{cell}"' for cell in cells))
