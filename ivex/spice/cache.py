import os
import sys
import tempfile
import zipfile
import zlib
from pathlib import Path

import numpy as np

MEMBERS = {"names.npy", "data.npy"}

# what NumPy and zipfile raise on an entry cut short (EOFError at 0 bytes, BadZipFile past that) or
# garbled inside (zlib.error, a bad CRC, an unknown compression method, a broken .npy header)
DAMAGE = (OSError, ValueError, KeyError, EOFError, NotImplementedError, zipfile.BadZipFile, zlib.error)


class CacheError(ValueError):
    pass


def _warn(line):
    print(line, file=sys.stderr, flush=True)


class Cache:
    """Simulated vectors of one point each, float32 and compressed, filed under the point's key."""

    def __init__(self, root):
        self.root = Path(root)

    def path(self, key):
        return self.root / key[:2] / f"{key}.npz"

    def has(self, key):
        return self.path(key).is_file()

    def intact(self, key, say=_warn):
        """Whether the entry of key is there and whole. A damaged entry is moved aside, named in one line, and
        counts as missing, so its point is simulated again.

        Only the zip directory at the end of the file is read, which is enough for a file cut short at
        any length. Damage further in is found by get."""
        path = self.path(key)
        if not path.is_file():
            return False
        try:
            with zipfile.ZipFile(path) as archive:
                names = set(archive.namelist())
            if names != MEMBERS:
                raise zipfile.BadZipFile(f"holds {', '.join(sorted(names)) or 'nothing'}")
        except DAMAGE as error:
            aside = self._move_aside(path, error)
            say(f"{path}: damaged cache entry ({error}); moved to {aside.name}, and its point is simulated again")
            return False
        return True

    def get(self, key):
        path = self.path(key)
        try:
            with np.load(path, allow_pickle=False) as stored:
                names = [str(name) for name in stored["names"]]
                data = stored["data"]
        except FileNotFoundError:
            return None
        except DAMAGE as error:
            aside = self._move_aside(path, error)
            raise CacheError(f"{path}: damaged cache entry ({error}); moved to {aside.name}, so the next run "
                             "simulates its point again") from None
        if data.ndim != 2 or data.shape[0] != len(names):
            raise CacheError(f"{path}: {len(names)} names for vectors of shape {data.shape}")
        return {name: data[row].astype(np.float64) for row, name in enumerate(names)}

    def _move_aside(self, path, error):
        aside = path.with_name(path.name + ".damaged")
        try:
            os.replace(path, aside)
        except FileNotFoundError:
            pass  # another process on the same cache moved it first
        except OSError as problem:
            raise CacheError(f"{path}: damaged cache entry ({error}), which can't be moved aside "
                             f"({problem.strerror})") from None
        return aside

    def put(self, key, vectors):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        names = list(vectors)
        data = np.vstack([np.asarray(vectors[name], dtype=np.float32) for name in names])

        # write aside, then rename, so a killed run never leaves half an entry
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".part")
        try:
            with os.fdopen(handle, "wb") as stream:
                np.savez_compressed(stream, names=np.array(names), data=data)
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise
