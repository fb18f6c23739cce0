"""Output folders and whole GDS, LEF and CDL sets under the build folder."""

import os
import signal
import tempfile
import threading
from contextlib import contextmanager
from pathlib import Path

from .errors import ForgeError

KINDS = ("gds", "lef", "cdl")
HELD = {signal.SIGINT, signal.SIGTERM}

# SIGINT and SIGTERM that the command line has taken, in order
received = []


class Terminated(KeyboardInterrupt):
    """SIGTERM, raised as an interrupt so that every cleanup an interrupt runs also runs for it."""


def stop_if_received():
    """Raise the first signal taken again, because Python drops an exception raised in a weakref callback or a finaliser."""
    if received:
        raise KeyboardInterrupt if received[0] == signal.SIGINT else Terminated


def check(out):
    """Refuse an output folder that could not be made or written in, without making anything."""
    for kind in KINDS:
        folder = Path(out) / kind
        existing = nearest_existing(folder)
        if existing is None:
            raise ForgeError(f"{folder}: no folder on its path exists, so the output folder can't be made")
        if existing == folder and not folder.is_dir():
            raise ForgeError(f"{folder}: exists and is not a folder, where the output folder must go")
        if existing != folder and not existing.is_dir():
            raise ForgeError(f"{existing}: is not a folder, and the output folder {folder} must go below it")

        # a real file, because os.access can answer wrongly on NFS
        try:
            with tempfile.TemporaryFile(dir=existing):
                pass
        except OSError as error:
            raise ForgeError(f"{existing}: cannot write there, where the output folder {folder} must go "
                             f"({error.strerror})") from None


def prepare(out, made):
    """Create OUT/gds, OUT/lef and OUT/cdl, or refuse with the path in the way.

    Every folder it creates is added to made, outermost first, with SIGINT and SIGTERM held, so that
    an interrupt never leaves a folder that nobody knows was made.
    """
    check(out)
    with signals_held():
        for kind in KINDS:
            folder = Path(out) / kind
            missing = [path for path in (folder, *folder.parents) if not (path.exists() or path.is_symlink())]
            try:
                folder.mkdir(parents=True, exist_ok=True)
            except OSError as error:
                raise ForgeError(f"{folder}: cannot create the output folder ({error.strerror})") from None
            finally:
                made += [path for path in reversed(missing) if path.is_dir() and path not in made]

            # partial files that a killed build left behind
            for stale in folder.glob(f".*.partial.{kind}"):
                stale.unlink()


def remove_empty(folders):
    """Remove those of the folders that are still empty, innermost first, so a build that wrote nothing leaves none."""
    with signals_held():
        for folder in reversed(folders):
            try:
                folder.rmdir()
            except OSError:
                pass


def nearest_existing(path):
    for candidate in (path, *path.parents):
        if candidate.exists() or candidate.is_symlink():
            return candidate
    return None


def targets(cell, out):
    out = Path(out)
    return [out / kind / f"{cell.name}.{kind}" for kind in KINDS]


def partial(path):
    # hidden, so `cp build/lef/*.lef` never picks one up, and with the real suffix, which the GDS writer needs
    return path.with_name(f".{path.stem}.partial{path.suffix}")


@contextmanager
def signals_held():
    """SIGINT and SIGTERM wait until the block ends; only the main thread can hold them."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return

    # numpy, imported under gdsfactory, starts native threads, and the kernel hands a signal that the
    # main thread blocks to one of them. So the mask alone does not hold a signal, and a recording
    # handler takes it until the block ends.
    held = []
    handlers = {}
    for number in HELD:
        if signal.getsignal(number) is not None:
            handlers[number] = signal.signal(number, lambda number, frame: held.append(number))
    previous = signal.pthread_sigmask(signal.SIG_BLOCK, HELD)
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, previous)
        for number, handler in handlers.items():
            signal.signal(number, handler)
        for number in dict.fromkeys(held):
            signal.raise_signal(number)


def write_cell(cell, out):
    """Write a cell's GDS, LEF and CDL under out as a set: all three are in place, or none is.

    The three are written to hidden partial files beside their final names and renamed together with
    SIGINT and SIGTERM held. On any failure or interrupt the partial files and every one of the cell's
    three final files are removed, including those left by an earlier build, so a stale GDS never sits
    beside a missing LEF. The exception is then raised again.
    """
    finals = targets(cell, out)
    writers = (cell.write_gds, cell.write_lef, cell.write_cdl)
    partials = [partial(path) for path in finals]
    complete = False
    try:
        for writer, path in zip(writers, partials):
            writer(path)
        stop_if_received()
        with signals_held():
            for source, target in zip(partials, finals):
                os.replace(source, target)
            complete = True
    except BaseException:
        if not complete:
            with signals_held():
                for path in partials + finals:
                    path.unlink(missing_ok=True)
        raise
    return finals
