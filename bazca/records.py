"""What the generated records share: the commit they ran on and their tables."""

import subprocess


def source_state(folders):
    """Short commit of the checkout, and whether `folders` hold uncommitted changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", *folders], capture_output=True, text=True).stdout.strip()
    return f"{commit or 'unknown commit'}{' with uncommitted changes in ' + ', '.join(folders) if dirty else ''}"


def list_table(header, rows):
    """A reStructuredText list table, its header row first."""
    text = [".. list-table::", "   :header-rows: 1", ""]
    for row in [list(header)] + [list(row) for row in rows]:
        text.append(f"   * - {row[0]}")
        text += [f"     - {cell}".rstrip() for cell in row[1:]]
    return text
