import math
import re
from pathlib import Path

_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
_FAILED = re.compile(r"^bench_\w+:|Traceback", re.MULTILINE)


def read_figures(log_path, names, error=ValueError):
    """The named figures of a command bench's log, each printed once as a finite number.
    A log that shows a failed run, or lacks one of them, raises error."""
    try:
        text = Path(log_path).read_text()
    except OSError as problem:
        raise error(f"cannot read {log_path}: {problem}") from None
    if _FAILED.search(text):
        raise error(f"{log_path} shows a failed run")

    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in figures:
            raise error(f"{log_path}: {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise error(f"{log_path}: {name} is not a number") from None
        if not math.isfinite(value):
            raise error(f"{log_path}: {name} is not finite")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise error(f"{log_path}: no {', '.join(missing)}")
    return figures
