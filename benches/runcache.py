# -----------------------------------------------------------------------------
# runcache.py  Finished ngspice runs kept by what they read
# -----------------------------------------------------------------------------
"""Finished ngspice runs, kept by the content of every file that ngspice reads.

The model and loop benches fit the same blocks at a corner with equal decks. A deck
whose key matches a finished run gets that run's files in place of a new run.
"""

import hashlib
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

INCLUDE = re.compile(r'^\s*\.(include|inc|lib)\s+(?:"([^"]+)"|(\S+))(.*)$', re.I)
# A deck that reads a file other than its includes can't be keyed by its text
READS = re.compile(r"\bfile\s*=|^\s*(source|load|osdi|pre_osdi)\b|\bfilesource\b|\bd_source\b", re.I | re.M)
OSDI = re.compile(r"^\s*osdi\s+(\S+)", re.I | re.M)
SOURCEPATH = re.compile(r"^\s*setc?s?\s+sourcepath\b", re.I)
ORIGIN = "reused_from.txt"


class CacheError(RuntimeError):
    pass


def _digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def _file_digest(path):
    data = Path(path).read_bytes()
    return hashlib.sha256(data).hexdigest()


def flattened(text, base, title=True, seen=()):
    """Lines of the text with continuations joined, each include in place, without comments."""
    lines = []
    for number, line in enumerate(text.splitlines()):
        stripped = line.strip()
        if title and number == 0:
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = f"{lines[-1]} {stripped[1:].strip()}"
            continue
        match = INCLUDE.match(line)
        if not match:
            lines.append(line.rstrip())
            continue
        target = Path(match.group(2) or match.group(3))
        path = target if target.is_absolute() else Path(base) / target
        if not path.is_file():
            raise CacheError(f"included file {path} is missing")
        resolved = path.resolve()
        if resolved in seen:
            raise CacheError(f"{path} includes itself")
        if match.group(1).lower() == "lib":
            lines.append(f".lib {_file_digest(path)}{match.group(4).rstrip()}")
            continue
        lines += flattened(path.read_text(errors="replace"), resolved.parent, False, (*seen, resolved))
    return lines


def _subcircuit_of(line):
    """The subcircuit that an X line instantiates, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    names = [word for word in words[1:] if "=" not in word and not word.endswith(":")]
    if not names:
        raise CacheError(f"unparsed instance line: {line}")
    return names[-1].lower()


def used_lines(lines):
    """The lines without the subcircuits that nothing instantiates; they can't change a run."""
    blocks, top, current = {}, [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise CacheError(f"unparsed subcircuit line: {line}")
            current = words[1].lower()
            if current in blocks:
                raise CacheError(f"subcircuit {current} is defined twice")
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if keyword == ".ends":
                current = None
        else:
            top.append(line)
    if current is not None:
        raise CacheError(f"subcircuit {current} has no .ends")
    needed, pending = set(), [name for name in map(_subcircuit_of, top) if name]
    while pending:
        name = pending.pop()
        if name in needed or name not in blocks:
            continue
        needed.add(name)
        pending += [inner for inner in map(_subcircuit_of, blocks[name][1:]) if inner]
    kept = [line for name, block in blocks.items() if name in needed for line in block]
    return top + kept


def normalized(text, base):
    """The deck as ngspice reads it, less comments, titles and subcircuits that no instance uses."""
    return "\n".join(used_lines(flattened(text, base)))


def startup_text(folder, environ=None):
    """The start-up files that ngspice reads for a run in the folder, with their osdi libraries."""
    environ = os.environ if environ is None else environ
    places = [environ.get("SPICE_USERINIT_DIR"), environ.get("HOME"), str(folder)]
    parts = []
    for place in places:
        if not place:
            continue
        path = Path(place) / ".spiceinit"
        if path.is_file():
            text = path.read_text(errors="replace")
            libraries = [_file_digest(library) for library in OSDI.findall(text)]
            # The search path names the project's folder, and every file it could find is in the key
            kept = [line.strip() for line in text.splitlines() if not SOURCEPATH.match(line)]
            parts.append("\n".join(kept + libraries))
    return "\n\n".join(parts)


def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    text = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or "ngspice" not in text.lower():
        raise CacheError(f"ngspice -v gave no version: {text[:200]!r}")
    return text


class RunCache:
    """Finished runs under folder/<key>, each a copy of the files that the run wrote."""

    def __init__(self, folder, version=None):
        self.folder = Path(folder)
        self._version = version

    def key(self, deck, run_folder, environ=None):
        if READS.search(deck):
            raise CacheError("the deck reads a file other than its includes")
        if self._version is None:
            self._version = ngspice_version()
        return _digest("\n".join([self._version, startup_text(run_folder, environ),
                                  normalized(deck, run_folder)]))

    def fetch(self, key, run_folder):
        """Copies a finished run's files into run_folder; returns its origin, or None."""
        entry = self.folder / key
        origin = entry / ORIGIN
        if not origin.is_file():
            return None
        for path in entry.iterdir():
            if path.name != ORIGIN:
                shutil.copy2(path, Path(run_folder) / path.name)
        source = origin.read_text().strip()
        (Path(run_folder) / ORIGIN).write_text(f"{source}\n{key}\n")
        return source

    def store(self, key, run_folder, names):
        """Keeps the named files of a finished run; an entry already kept stays as it is."""
        self.folder.mkdir(parents=True, exist_ok=True)
        if (self.folder / key).exists():
            return
        staging = Path(tempfile.mkdtemp(prefix=f".{key[:12]}-", dir=self.folder))
        for name in names:
            shutil.copy2(Path(run_folder) / name, staging / name)
        (staging / ORIGIN).write_text(f"{Path(run_folder).resolve()}\n")
        try:
            os.rename(staging, self.folder / key)
        except OSError:
            shutil.rmtree(staging, ignore_errors=True)
