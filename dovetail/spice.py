"""ngspice runs for the characteriser and the studies, and the readers of their logs."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from dovetail.kit import KIT

SPICEINIT = Path("libs.tech", "ngspice", ".spiceinit")

# Lines of an ngspice log that void a run, matched in lower case.
FATAL = ("error", "failed", "timestep too small", "singular matrix", "aborted",
         "no such vector", "not found", "unknown subckt", "fatal")

_MEASURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.I)
_FAILED_LINE = re.compile(r"^\s*\.meas\w*\s+\w+\s+([a-z_][a-z0-9_]*)\s.*failed!", re.I)


class MeasureError(ValueError):
    pass


# the kit

def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def spiceinit():
    path = pdk_root() / KIT / SPICEINIT
    if not path.is_file():
        raise FileNotFoundError(f"no ngspice start-up file at {path} (is PDK_ROOT the kit's root?)")
    return path


# running

def ngspice(deck, folder, files=None):
    """Run deck.sp in a fresh folder of its own, with the kit's start-up file and any other files.

    Returns the log and ngspice's exit code. The log is also left in ngspice.log.
    """
    start = spiceinit()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(start, folder / ".spiceinit")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(deck)

    # One thread each, because every caller runs many decks side by side.
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                               capture_output=True)

    # stderr is put after stdout rather than into the same file, where it could land in the
    # middle of a line of the buffered stdout.
    output = completed.stdout + completed.stderr
    (folder / "ngspice.log").write_bytes(output)
    return output.decode(errors="replace"), completed.returncode


def run(deck, folder, files=None):
    """The log of a run that exited cleanly."""
    log, code = ngspice(deck, folder, files)
    if code != 0:
        raise MeasureError(f"{folder}: ngspice exited with {code}")
    return log


# reading the log

def check_log(text, where):
    for line in text.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FATAL):
            raise MeasureError(f"{where}: ngspice reports: {line.strip()}")


def parse_measures(text, names):
    """Values of the named .meas results in an ngspice log.

    A measure that ngspice reports as failed (no crossing) comes back as None.
    A measure that is absent or whose value is not a number raises MeasureError.
    """
    found = {}
    failed = set()
    for line in text.splitlines():
        failure = _FAILED_LINE.match(line)
        if failure:
            failed.add(failure.group(1).lower())
            continue
        match = _MEASURE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"measure {name}: value {match.group(2)!r} is not a number")
        if not math.isfinite(value):
            raise MeasureError(f"measure {name}: value {match.group(2)!r} is not finite")
        found[name] = value

    values = {}
    for name in names:
        if name in found:
            values[name] = found[name]
        elif name in failed:
            values[name] = None
        else:
            raise MeasureError(f"measure {name} missing from the ngspice log")
    return values


def read_points(text, key, names, expected, where, others=False):
    """The @dovetail lines of a log, as {key value: {name: float}}.

    Every expected key must appear exactly once and carry every name with a
    finite number, or the run is refused.  With `others`, fields not named are
    passed over rather than refused.
    """
    points = {}
    for line in text.splitlines():
        if not line.startswith("@dovetail"):
            continue
        fields = {}
        for word in line.split()[1:]:
            name, equals, value = word.partition("=")
            if not equals or name in fields:
                raise MeasureError(f"{where}: garbled measure line: {line.strip()}")
            fields[name] = value
        if key not in fields:
            raise MeasureError(f"{where}: measure line without {key}: {line.strip()}")
        label = fields.pop(key)
        if label in points:
            raise MeasureError(f"{where}: {key}={label} printed twice")
        values = {}
        for name in names:
            if name not in fields:
                raise MeasureError(f"{where}: {key}={label} lacks {name}")
            try:
                values[name] = float(fields.pop(name))
            except ValueError:
                raise MeasureError(f"{where}: {key}={label} has no number for {name}: "
                                   f"{line.strip()}") from None
            if not math.isfinite(values[name]):
                raise MeasureError(f"{where}: {key}={label} gives {name} = {values[name]}")
        if fields and not others:
            raise MeasureError(f"{where}: unexpected fields {', '.join(fields)} in {line.strip()}")
        points[label] = values

    missing = [label for label in expected if label not in points]
    if missing:
        raise MeasureError(f"{where}: no measures for {key} {', '.join(missing)}")
    extra = [label for label in points if label not in expected]
    if extra:
        raise MeasureError(f"{where}: measures for unexpected {key} {', '.join(extra)}")
    return points
