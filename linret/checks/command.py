"""Command-line pieces of the own checks."""
import argparse
import sys
import time
from pathlib import Path


class Parser(argparse.ArgumentParser):
    """Reports bad usage in one line, exit status 1."""

    def error(self, message):
        self.exit(1, f"{self.prog}: error: {message}\n")


def shown(path):
    """A path relative to the working folder where it lies below it."""
    try:
        return str(path.resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def check_each(prog, paths, check, error, report):
    """Run `check` on every file and hand each result to `report` as it comes; return the files it could not read.

    A file that raises `error` (or a RuntimeError of the reader) gets one error line naming it.
    """
    unreadable = 0
    for path in paths:
        name = shown(path) if path.is_absolute() else str(path)
        start = time.perf_counter()
        try:
            result = check(name)
        except (error, RuntimeError) as err:
            message = str(err) if isinstance(err, error) else f"{name}: {str(err).splitlines()[0]}"
            sys.stdout.flush()
            print(f"{prog}: error: {message}", file=sys.stderr, flush=True)
            unreadable += 1
            continue
        report(name, result, time.perf_counter() - start)
    return unreadable
