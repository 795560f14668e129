"""File writing"""

import fcntl
import os
import signal
import threading
import tomllib
from contextlib import contextmanager
from pathlib import Path


class FileError(RuntimeError):
    pass



def read_toml(path, error):
    """The table of a TOML file; a file that cannot be read or parsed raises error, naming the file."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as problem:
        raise error(f"{path}: cannot read ({problem.strerror})") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as problem:
        raise error(f"{path}: not TOML ({problem})") from None
def replace_text(path, text):
    """Write beside the target and rename, so that no reader sees half a file."""
    replace_texts({path: text})


def replace_texts(texts):
    """Write every file (text, or bytes) beside its target, then rename them all, so that a failed write changes none.

    A symbolic link is followed, so the file that it names is written, and any other
    file that is not a regular one is refused, because a rename would replace it."""
    targets = []
    for path, text in texts.items():
        path = Path(path)
        if path.is_symlink():
            path = path.resolve()
        if path.exists() and not path.is_file():
            raise FileError(f"{path} is not a regular file, so it is not written")
        folder = next(parent for parent in path.parents if parent.exists())
        if not folder.is_dir():
            raise FileError(f"{folder} is not a folder, so {path} is not written")
        targets.append((path, text))

    # Remove the partial files of a write that stops half way
    partials = []
    try:
        with terminated_as_interrupted():
            for path, text in targets:
                path.parent.mkdir(parents=True, exist_ok=True)
                partial = path.with_name(f"{path.name}.{os.getpid()}.partial")
                partials.append(partial)
                if isinstance(text, bytes):
                    partial.write_bytes(text)
                else:
                    partial.write_text(text)
            for partial, (path, _) in zip(partials, targets):
                os.replace(partial, path)
    except BaseException:
        for partial in partials:
            partial.unlink(missing_ok=True)
        raise


@contextmanager
def terminated_as_interrupted():
    """Turn SIGTERM into an exception while files are written, so that kill leaves no partial file.

    Only the main thread can take a signal handler, and outside the write kill ends the
    process at once as before, so a killed grid or measurement does not wait for its runs."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return

    def terminated(number, frame):
        raise SystemExit(128 + number)

    previous = signal.signal(signal.SIGTERM, terminated)
    try:
        yield
    finally:
        signal.signal(signal.SIGTERM, previous)


def update_text(path, text):
    """Write the text unless the file holds it already, so that make sees no change; True when written."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return False
    replace_text(path, text)
    return True


@contextmanager
def locked(path):
    """Hold a lock beside the file, so that two steps of make -j never mix their reads and writes."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path.with_name(path.name + ".lock"), "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)
