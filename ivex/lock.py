import fcntl
import os
from pathlib import Path

LOCK_NAME = "ivex.lock"
HELD = "IVEX_HELD_LOCKS"  # lock files that an ancestor process holds, for an ivex command it starts


class LockError(RuntimeError):
    pass


_held = {}  # lock file -> Holder, for a command that calls another part of itself


class Holder:
    def __init__(self, path, descriptor, folder, created):
        self.path = path
        self.descriptor = descriptor
        self.folder = folder
        self.created = created
        self.depth = 1

    def release(self):
        self.depth -= 1
        if self.depth or self.descriptor is None:
            return
        del _held[self.path]
        held = [entry for entry in os.environ.get(HELD, "").split(os.pathsep) if entry and entry != self.path]
        if held:
            os.environ[HELD] = os.pathsep.join(held)
        else:
            os.environ.pop(HELD, None)

        # The file goes while it is still locked. A command waiting on it then finds the path gone or
        # holding another file, and starts over.
        try:
            os.unlink(self.path)
            if self.created:
                os.rmdir(self.folder)
        except OSError:
            pass
        os.close(self.descriptor)


def _holder_text(descriptor):
    lines = os.pread(descriptor, 4096, 0).decode(errors="replace").splitlines()
    if len(lines) >= 2 and lines[0].isdigit():
        return f"pid {lines[0]} ({lines[1]})"
    return "another ivex command"


def hold(folder, command, say):
    """Lock the build folder for the life of a command, waiting while another process holds it.

    One lock on the folder is used rather than a run folder for each process, because a command writes
    more than its decks there (model headers, Magic extractions, the sweep record, the Liberty), and the
    lock covers all of it. It waits rather than refuses, because signoff may start the benches ecsm and
    xtalk on one build folder at once. A folder that the lock created is removed again if the command
    leaves it empty."""
    folder = Path(folder)
    told = False
    created = False
    while True:
        try:
            folder.mkdir(parents=True)
            created = True
        except FileExistsError:
            pass
        except OSError as error:
            raise LockError(f"{folder}: the build folder can't be created ({error.strerror})") from None
        path = os.path.realpath(folder / LOCK_NAME)
        if path in _held:
            _held[path].depth += 1
            return _held[path]
        if path in os.environ.get(HELD, "").split(os.pathsep):
            return Holder(path, None, folder, False)

        try:
            descriptor = os.open(path, os.O_RDWR | os.O_CREAT | os.O_CLOEXEC, 0o644)
        except FileNotFoundError:
            continue  # the folder was removed by the holder as it finished
        except OSError as error:
            raise LockError(f"{folder}: the build folder is not writable ({error.strerror})") from None
        try:
            try:
                fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                if not told:
                    say(f"build folder {folder} is in use by {_holder_text(descriptor)}; waiting for it")
                    told = True
                fcntl.flock(descriptor, fcntl.LOCK_EX)
            try:
                same = os.path.samestat(os.fstat(descriptor), os.stat(path))
            except FileNotFoundError:
                same = False
            if not same:
                os.close(descriptor)
                continue
            os.ftruncate(descriptor, 0)
            os.pwrite(descriptor, f"{os.getpid()}\n{command}\n".encode(), 0)
        except BaseException:
            try:
                os.close(descriptor)
            except OSError:
                pass
            raise
        holder = Holder(path, descriptor, folder, created)
        _held[path] = holder
        os.environ[HELD] = os.pathsep.join(filter(None, (os.environ.get(HELD), path)))
        return holder
