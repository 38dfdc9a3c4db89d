"""Command-line pieces of the own checks."""
import argparse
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
