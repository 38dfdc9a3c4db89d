"""Technology files."""
from functools import lru_cache
from pathlib import Path

import yaml

TECH = "sg13g2_hv"          # the technology linret draws in
TECH_DIR = Path(__file__).parent


class TechError(ValueError):
    """An unknown technology, layer, rule or device, or a malformed tech file."""


@lru_cache(maxsize=None)
def read(name, folder=TECH_DIR):
    """The parsed tech file FOLDER/NAME.yaml."""
    if not isinstance(name, str) or "/" in name or not (Path(folder) / f"{name}.yaml").is_file():
        raise TechError(f"unknown technology {name!r}: linret has no tech file linret/tech/{name}.yaml")
    path = Path(folder) / f"{name}.yaml"
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as err:
        raise TechError(f"technology file {path.name} is not valid YAML: {err}".splitlines()[0]) from None
    if not isinstance(data, dict):
        raise TechError(f"technology file {path.name} is not a mapping")
    return data
