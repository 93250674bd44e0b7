import os
import tempfile
from pathlib import Path

import numpy as np


class CacheError(ValueError):
    pass


class Cache:
    """Simulated vectors of one point each, float32 and compressed, filed under the point's key."""

    def __init__(self, root):
        self.root = Path(root)

    def path(self, key):
        return self.root / key[:2] / f"{key}.npz"

    def has(self, key):
        return self.path(key).is_file()

    def get(self, key):
        path = self.path(key)
        try:
            with np.load(path, allow_pickle=False) as stored:
                names = [str(name) for name in stored["names"]]
                data = stored["data"]
        except FileNotFoundError:
            return None
        except (OSError, ValueError, KeyError) as error:
            raise CacheError(f"{path}: unreadable cache entry ({error})") from None
        if data.shape[0] != len(names):
            raise CacheError(f"{path}: {len(names)} names for {data.shape[0]} vectors")
        return {name: data[row].astype(np.float64) for row, name in enumerate(names)}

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
