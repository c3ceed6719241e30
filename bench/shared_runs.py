"""Runs that two benches at one corner share, made once

The blocks and lane benches both start from the calibration's search and the word-to-pad run with FFE
off, at the same corner and from the same sources. The first bench to reach such a step runs it and
keeps its outcome in build/shared, under a key made from everything the step reads: the corner's
header, the cells' netlist and the source files of the benches, the model, the logic and the SPICE
parts that it can read. The other bench waits on the same key and takes the outcome, with the folder
of the runs that made it. A change to any of those files, a planted fault among them, gives a new key
and new runs.
"""

import fcntl
import hashlib
import pickle
from pathlib import Path

from bench import spice_env

ROOT = spice_env.ROOT
FOLDER = ROOT / "build" / "shared"

# Every file under these folders, or the file itself, is read into the key
SOURCES = ("bench", "model", "rtl", "spice", "xschem")


def source_files(root=ROOT, sources=SOURCES):
    """The source files that a shared step can read, in a fixed order."""
    files = []
    for name in sources:
        path = Path(root) / name
        if path.is_file():
            files.append(path)
            continue
        if not path.is_dir():
            raise FileNotFoundError(f"{path}, a source of a shared step, not found")
        files += [item for item in path.rglob("*") if item.is_file() and "__pycache__" not in item.parts]
    return sorted(files)


def plain_form(text):
    """A SPICE text in one plain form: without its comment and blank lines, with continuation lines
    joined, runs of blanks made one and the names after .ends dropped. The sign-off's copy of the cells
    and the project's own differ only in these, and so do the benches' titles."""
    lines = []
    for line in text.splitlines():
        line = " ".join(line.split())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(".ends" if line.lower().startswith(".ends") else line)
    return "\n".join(lines)


# The digest of the source files, taken once a process: a bench keys every step on the sources it
# started from, even if a file is edited while it runs
SNAPSHOTS = {}


def sources_digest(root=ROOT, sources=SOURCES):
    """A digest of the source files by their paths in the project and their bytes, once a process."""
    index = (str(Path(root).resolve()), tuple(sources))
    if index not in SNAPSHOTS:
        digest = hashlib.sha256()
        for path in source_files(root, sources):
            name = str(path.relative_to(root)).encode()
            data = path.read_bytes()
            digest.update(len(name).to_bytes(8, "little") + name + len(data).to_bytes(8, "little") + data)
        SNAPSHOTS[index] = digest.hexdigest()
    return SNAPSHOTS[index]


def key(texts, root=ROOT, sources=SOURCES):
    """A digest of the given texts, each in its plain form, and of the source files."""
    digest = hashlib.sha256()
    for text in texts:
        data = plain_form(text).encode()
        digest.update(len(data).to_bytes(8, "little") + data)
    digest.update(sources_digest(root, sources).encode())
    return digest.hexdigest()


def once(step, texts, folder, compute, report=print, store=None, sources=SOURCES, root=ROOT):
    """compute() for this step and these texts, run once; a bench that asks again gets the same outcome.

    folder names where compute() runs, for the other bench's log. The lock is held while compute()
    runs, so a second bench waits rather than running the same decks beside it. A compute() that
    raises leaves nothing, and the next bench runs the step itself.
    """
    store = Path(FOLDER if store is None else store)
    store.mkdir(parents=True, exist_ok=True)
    name = f"{step}-{key(texts, root, sources)[:24]}"
    path = store / f"{name}.pickle"
    with open(store / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            origin, value = pickle.loads(path.read_bytes())
            report(f"{step}: taken from the runs in {origin}, made from the same header, netlist and sources")
            return value
        value = compute()
        partial = store / f"{name}.partial"
        partial.write_bytes(pickle.dumps((str(folder), value)))
        partial.replace(path)
        return value
