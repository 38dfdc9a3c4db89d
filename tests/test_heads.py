"""File head tests."""
import ast
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LONGEST = 72


def head_problem(path, text):
    """What is wrong with the head of one file, or None: it must begin with one short title line."""
    lines = text.splitlines()
    if not lines:
        return "is empty"
    suffix = Path(path).suffix
    if suffix == ".py":
        try:
            doc = ast.get_docstring(ast.parse(text), clean=False)
        except SyntaxError:
            return "does not parse"
        if doc is None or not lines[0].startswith('"""'):
            return "does not begin with a docstring"
        if "\n" in doc.strip():
            return "has a docstring of more than one line"
        return f"has a title of {len(doc)} characters" if len(doc) > LONGEST else None
    comment = "*" if suffix in (".sp", ".spice") else "#"
    first = 1 if lines[0].startswith("#!") else 0
    title = lines[first] if first < len(lines) else ""
    if suffix == ".sp":
        title = "* " + title    # an ngspice deck's first line is its title, with no comment mark
    if not title.startswith(comment + " ") or len(title) <= 2:
        return "does not begin with a title"
    if len(title) - 2 > LONGEST:
        return f"has a title of {len(title) - 2} characters"
    following = lines[first + 1] if first + 1 < len(lines) else ""
    if following.startswith(comment):
        return "goes on with a comment after its title"
    return None


def tracked():
    names = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    kinds = (".py", ".sp", ".spice", ".sh", ".toml")
    return [n for n in names if (n.endswith(kinds) or n in ("Makefile", ".ci/run"))
            and not n.startswith("tests/cases/") and not n.startswith("tests/fixtures/")]


def test_every_source_file_deck_and_script_begins_with_a_short_title():
    files = tracked()
    print(f"reading the heads of {len(files)} files")
    problems = [f"{n} {p}" for n in files if not n.startswith("tests/faults/")
                and (p := head_problem(n, (ROOT / n).read_text()))]
    assert not problems, "\n".join(problems)


def test_a_planted_bug_begins_by_saying_so():
    # A planted bug's first lines say what it breaks, so it has no one-line title
    for name in [n for n in tracked() if n.startswith("tests/faults/")]:
        assert (ROOT / name).read_text().splitlines()[1].startswith("# Deliberate test bug"), name


@pytest.mark.parametrize("path, text, says", [
    ("a.py", '"""Title."""\nimport os\n', None),
    ("a.py", '"""' + "x" * LONGEST + '"""\n', None),
    ("a.py", '"""' + "x" * (LONGEST + 1) + '"""\n', "73 characters"),
    ("a.py", '"""Title.\n\nPorts: A, B.\n"""\n', "more than one line"),
    ("a.py", "import os\n", "does not begin with a docstring"),
    ("a.py", '"""Title\n', "does not parse"),
    ("a.py", "", "is empty"),
    ("deck.sp", "Bench title\n\n.include setup.inc\n", None),
    ("deck.sp", "Bench title\n* Prints vm and ret1\n", "comment after its title"),
    ("run.sh", "#!/usr/bin/env bash\n# run the study\nset -e\n", None),
    ("run.sh", "#!/usr/bin/env bash\nset -e\n", "does not begin with a title"),
    ("cell.spice", "* ${cell}: pair\n* ports DA DB\n", "comment after its title"),
])
def test_head_problem_of_planted_heads(path, text, says):
    found = head_problem(path, text)
    assert (found is None) if says is None else (says in found)
