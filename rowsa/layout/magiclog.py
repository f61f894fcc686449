"""Errors of Magic's CIF and GDS output in the logs of make layout.

Magic's gds write reports a shape it can't write, such as a contact with no room for its cut, as a
feedback entry, drops it from the GDS and goes on, so a log can hold such an error while Magic exits 0.
`python -m rowsa.layout.magiclog LOG ...` prints every such line with its file and line number and exits 1
if any log holds one, and exits 2 if a log is missing or empty, because then nothing was checked.
"""

import re
import sys
from pathlib import Path

from .canvas import LayoutError

# what Magic 8.3 prints for an error of CIF or GDS output, and what feedback_tcl prints for each entry
PROBLEMS = [
    re.compile(r"CIF error"),
    re.compile(r"Calma output error"),
    re.compile(r"\d+ problems? occurred\.\s+See feedback entries"),
    re.compile(r"Cannot open \S+ to write (compressed )?GDS-II"),
    re.compile(r": feedback \d+ of \d+ at "),
]


def log_problems(path):
    """(line number, line) of every CIF or GDS error in a Magic log; LayoutError if the log is missing or empty."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LayoutError(f"{path}: no Magic log to check ({error.strerror or error})") from None
    if not text.strip():
        raise LayoutError(f"{path}: the Magic log is empty")
    return [(number, line.rstrip()) for number, line in enumerate(text.splitlines(), 1)
            if any(pattern.search(line) for pattern in PROBLEMS)]


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m rowsa.layout.magiclog LOG ...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            found = log_problems(path)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        for number, line in found:
            print(f"{path}:{number}: {line}", file=sys.stderr)
        if found and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
