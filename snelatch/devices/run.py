"""Run one ngspice deck in its own folder and hold it to a clean finish."""
import re
import subprocess
from pathlib import Path

from .decks import DeckError

FAILURE = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|simulation\(s\) aborted|"
                     r"no such vector|unknown subckt|unknown model", re.IGNORECASE | re.MULTILINE)


def ngspice(deck, folder, outputs):
    """Run deck in folder; every file in outputs must exist afterwards. A failure names the deck."""
    deck, folder = Path(deck), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = folder / (deck.stem + ".log")

    # Warnings go to stderr and would split printed values, so the two are kept apart
    try:
        result = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder, capture_output=True,
                                text=True, errors="replace")
    except FileNotFoundError:
        raise DeckError(f"{deck}: ngspice is not installed") from None
    log.write_text(result.stdout)
    (folder / (deck.stem + ".err")).write_text(result.stderr)
    failures = [match.group(0) for match in FAILURE.finditer(result.stdout + result.stderr)]
    if result.returncode != 0 or failures:
        first = failures[0].strip() if failures else f"exit {result.returncode}"
        raise DeckError(f"{deck}: ngspice failed ({first}), see {log}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise DeckError(f"{deck}: ngspice wrote no {', '.join(missing)}, see {log}")
    return result.stdout
