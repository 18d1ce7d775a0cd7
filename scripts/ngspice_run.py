"""ngspice in batch mode for the benches, with runs shared between the benches of one sign-off run."""

import fcntl
import hashlib
import json
import os
import re
import subprocess
from pathlib import Path

# A run is shared only inside one `make test`: the Makefile empties this folder before signoff starts.
SHARED_ENV = "FOSSE_SHARED_RUNS"

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(.*)$", re.IGNORECASE)
ENV_REFERENCE = re.compile(r"\$(\w+)|\$\{(\w+)\}")


class BenchError(RuntimeError):
    pass


def expand(path, environment):
    return ENV_REFERENCE.sub(lambda m: environment.get(m.group(1) or m.group(2), m.group(0)), path.strip("\"'"))


def content_key(path, environment, known=None):
    """Digest of a netlist file as ngspice reads it: comment lines dropped, each include replaced by the
    digest of the file it names."""
    known = {} if known is None else known
    path = Path(path).resolve()
    if path in known:
        return known[path]
    digest = hashlib.sha256()
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = INCLUDE.match(line)
        if match:
            target = Path(expand(match.group(2), environment))
            if not target.is_absolute():
                target = path.parent / target
            line = f".{match.group(1).lower()} {content_key(target, environment, known)}{match.group(3)}"
        digest.update(line.encode() + b"\n")
    known[path] = digest.hexdigest()
    return known[path]


def run(deck, cwd, environment=None, outputs=()):
    """Runs a deck and returns its log's text, or raises BenchError on a non-zero exit or an error line.
    outputs names the files that the deck writes into cwd. Inside a sign-off run, a deck whose content was
    already simulated by another bench is not simulated again: its log and outputs are copied, and a line in
    cwd's shared_runs.txt says from where."""
    deck = Path(deck)
    environment = dict(os.environ if environment is None else environment)
    log = deck.with_suffix(".log")
    shared = environment.get(SHARED_ENV)
    if not shared:
        return _simulate(deck, cwd, environment, log)

    folder = Path(shared)
    folder.mkdir(parents=True, exist_ok=True)
    key = content_key(deck, environment)
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = folder / f"{key}.json"
        if record.exists():
            earlier = json.loads(record.read_text())
            log.write_text(earlier["log"])
            for name, text in earlier["outputs"].items():
                (Path(cwd) / name).write_text(text)
            with open(Path(cwd) / "shared_runs.txt", "a") as listing:
                listing.write(f"{deck.name} {earlier['deck']}\n")
            return earlier["log"]
        text = _simulate(deck, cwd, environment, log)
        written = {name: (Path(cwd) / name).read_text() for name in outputs}
        partial = record.with_suffix(".partial")
        partial.write_text(json.dumps({"deck": str(deck), "log": text, "outputs": written}))
        partial.rename(record)
        return text


def _simulate(deck, cwd, environment, log):
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{deck.stem} failed in ngspice; see {log}")
    return text


def shared_count(folder):
    """How many runs under folder were copied from another bench's run."""
    return sum(len(path.read_text().splitlines()) for path in Path(folder).rglob("shared_runs.txt"))
