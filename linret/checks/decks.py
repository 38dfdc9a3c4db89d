"""Ground and solver check of ngspice decks."""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

DECK_SUFFIXES = (".sp", ".spice", ".cir")
# ngspice takes gnd as node 0
GROUND = {"0", "gnd"}
VSS_NET = re.compile(r"^vss\w*$", re.IGNORECASE)
OPTION = re.compile(r"^\.?options?$", re.IGNORECASE)


class DeckError(ValueError):
    """A deck that the check cannot read."""


@dataclass(frozen=True)
class Problem:
    """One line of a deck that breaks the rule."""
    deck: str
    line: int
    text: str
    what: str

    def __str__(self):
        return f"{self.deck}:{self.line}: {self.what}: {self.text}"


def _strip_comment(line, control):
    """The line without its comment; `$` starts one only outside a control block."""
    if line.lstrip().startswith("*"):
        return ""
    line = re.split(r";|//", line, maxsplit=1)[0]
    if not control:
        line = re.split(r"\s\$(?:\s|$)", line, maxsplit=1)[0]
    return line.strip()


def logical_lines(text, where):
    """(first line number, text, in a control block) of each statement, continuations joined.

    The first line is a deck's title, but the first statement of an included file.
    """
    statements = []
    control = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = _strip_comment(raw, control)
        if not line:
            continue
        if number == 1:
            statements.append((number, line, control))
            continue
        if line.startswith("+"):
            if not statements:
                raise DeckError(f"{where}:{number}: a continuation with no line before it")
            first, joined, inside = statements[-1]
            statements[-1] = (first, f"{joined} {line[1:].strip()}", inside)
            continue
        word = line.split()[0].lower()
        if word == ".control":
            if control:
                raise DeckError(f"{where}:{number}: .control inside a control block")
            control = True
            continue
        if word == ".endc":
            if not control:
                raise DeckError(f"{where}:{number}: .endc with no .control before it")
            control = False
            continue
        if word == ".end" and not control:
            break
        statements.append((number, line, control))
    if control:
        raise DeckError(f"{where}: a control block without .endc")
    return statements


def _node(token):
    """A node's own name: the last part of a hierarchical name, in lower case."""
    return token.rsplit(".", 1)[-1].lower()


def check_text(text, where):
    """Problems of one deck's text: VSS fed through a voltage source, or Sparse selected."""
    if not text.strip():
        raise DeckError(f"{where}: the deck is empty")
    problems = []
    for number, line, control in logical_lines(text, where):
        tokens = line.split()
        if OPTION.match(tokens[0]) and (tokens[0].startswith(".") or control):
            if any(t.lower().split("=")[0] == "sparse" for t in tokens[1:]):
                problems.append(Problem(where, number, line, "selects Sparse 1.3; leave the solver to the "
                                                             "configuration (KLU)"))
            continue
        if control or not tokens[0][0] in "vV":
            continue
        # A title may be any words, so only a source that the whole line spells counts there
        if len(tokens) < 3 and number == 1:
            continue
        if len(tokens) < 3:
            raise DeckError(f"{where}:{number}: voltage source {tokens[0]} without two nodes")
        plus, minus = _node(tokens[1]), _node(tokens[2])
        for net, other in ((plus, minus), (minus, plus)):
            if VSS_NET.match(net) and other in GROUND:
                problems.append(Problem(where, number, line, f"feeds {net} from node 0 through a voltage "
                                                             f"source; put {net} on node 0"))
                break
    return problems


def check_deck(path):
    """Problems of one deck file."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no such deck")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise DeckError(f"{path}: not UTF-8 text") from None
    return check_text(text, str(path))


def decks_under(folder):
    """Every deck file under `folder`, sorted; a folder with none fails."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DeckError(f"{folder}: no such folder")
    found = sorted(p for p in folder.rglob("*") if p.is_file() and p.suffix.lower() in DECK_SUFFIXES)
    if not found:
        raise DeckError(f"{folder}: holds no deck ({', '.join(DECK_SUFFIXES)})")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="decks", description="VSS on node 0 and no Sparse 1.3 in every deck")
    parser.add_argument("paths", nargs="+", help="deck files, or folders whose decks are read")
    args = parser.parse_args(argv)
    try:
        decks = [d for p in args.paths for d in (decks_under(p) if Path(p).is_dir() else [Path(p)])]
        problems = []
        for deck in decks:
            found = check_deck(deck)
            print(f"decks: {deck}: {len(found)} problems")
            problems += found
    except DeckError as err:
        print(f"decks: error: {err}", file=sys.stderr)
        return 1
    for problem in problems:
        print(problem)
    print(f"decks: {len(decks)} decks read, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
