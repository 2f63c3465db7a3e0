"""Cache of ngspice vectors, keyed by the deck exactly as sent."""

import hashlib
import io
import os
import re
import tempfile
from pathlib import Path

import numpy as np

_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.I)
_file_hashes = {}


def file_hash(path):
    """SHA-256 of a SPICE file and, recursively, of every file it includes."""
    path = os.path.realpath(path)
    if path in _file_hashes:
        return _file_hashes[path]
    _file_hashes[path] = "cycle"
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        data = handle.read()
    digest.update(data)
    base = os.path.dirname(path)
    for line in data.decode(errors="replace").splitlines():
        found = _INCLUDE.match(line)
        if not found or (found.group(1).lower() == "lib" and not found.group(3).strip()):
            continue
        target = found.group(2).strip("\"'")
        target = os.path.join(base, os.path.expandvars(target))
        if os.path.isfile(target):
            digest.update(file_hash(target).encode())
    _file_hashes[path] = digest.hexdigest()
    return _file_hashes[path]


def deck_for_key(deck_text):
    """The deck with each included file's path replaced by its content hash."""
    lines = []
    for line in deck_text.splitlines():
        found = _INCLUDE.match(line)
        if found:
            target = os.path.expandvars(found.group(2).strip("\"'"))
            if not os.path.isfile(target):
                raise FileNotFoundError(f"deck includes a missing file: {target}")
            line = f".{found.group(1).lower()} sha256:{file_hash(target)}{found.group(3)}"
        lines.append(line)
    return "\n".join(lines)


def point_key(deck_key_text, commands, temperature, max_step, version):
    digest = hashlib.sha256()
    for part in (deck_key_text, "\n".join(commands), f"temp={temperature!r}", f"step={max_step!r}", version):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


class VectorCache:
    """One compressed file per point; written to a temporary name and renamed."""

    def __init__(self, root):
        self.root = Path(root)
        self.hits = 0
        self.misses = 0

    def _path(self, key):
        return self.root / key[:2] / f"{key}.npz"

    def get(self, key):
        path = self._path(key)
        if not path.is_file():
            self.misses += 1
            return None
        with np.load(path) as data:
            vectors = {name: data[name].copy() for name in data.files}
        self.hits += 1
        return vectors

    def put(self, key, vectors):
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        buffer = io.BytesIO()
        np.savez_compressed(buffer, **vectors)
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".part")
        with os.fdopen(handle, "wb") as out:
            out.write(buffer.getvalue())
        os.replace(temporary, path)
