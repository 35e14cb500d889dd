"""Block decks: a copy of a deck at a corner, and one ngspice run of it."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from gmid import kit  # noqa: E402

ERRORS = re.compile(r"\berror\b|fatal|failed|aborted|singular|too small|no such", re.IGNORECASE)


class MeasureError(RuntimeError):
    pass


def prepare(deck, header, work, params=None, name=None):
    """Copy of a block deck with the corner's header, absolute includes and the given .params."""
    deck = Path(deck).resolve()
    text = deck.read_text().splitlines()
    if len(text) < 2 or not text[0].startswith("*"):
        raise MeasureError(f"{deck}: no title line")
    if not re.match(r"\.include\s+\S*header\S*\.spice\s*$", text[1]):
        raise MeasureError(f"{deck}: second line must include the header, found {text[1]!r}")
    lines = [text[0], f".include {Path(header).resolve()}"]
    pending = dict(params or {})
    for line in text[2:]:
        match = re.match(r"(\.include\s+)(\S+)\s*$", line)
        if match and not Path(match.group(2)).is_absolute():
            line = match.group(1) + str((deck.parent / match.group(2)).resolve())
        match = re.match(r"\.param\s+(.*)$", line)
        if match and pending:
            pairs = re.findall(r"(\w+)=(\S+)", match.group(1))
            pairs = [(key, pending.pop(key, value)) for key, value in pairs]
            line = ".param " + " ".join(f"{key}={value}" for key, value in pairs)
        lines.append(line)
    if pending:
        raise MeasureError(f"{deck}: no .param line sets {', '.join(sorted(pending))}")
    work.mkdir(parents=True, exist_ok=True)
    target = work / (name or deck.name)
    target.write_text("\n".join(lines) + "\n")
    return target


def simulate(deck):
    """Runs the deck in its own folder and returns the log; any error or failure line raises."""
    try:
        text = kit.run_ngspice(deck)
    except kit.KitError as error:
        raise MeasureError(str(error)) from None
    for line in text.splitlines():
        if ERRORS.search(line):
            raise MeasureError(f"ngspice reported {line.strip()!r}, see {Path(deck).with_suffix('.log')}")
    return text
