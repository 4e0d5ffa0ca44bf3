"""python3 -m withhold.requirements pyproject.toml: the packages the project imports, one per word.

The dependencies and the test extra, read from pyproject.toml, so that `make setup` installs them
without building the project itself.
"""

import sys
import tomllib
from pathlib import Path


def requirements(path: Path) -> list[str]:
    project = tomllib.loads(path.read_text())["project"]
    found = list(project["dependencies"]) + list(project.get("optional-dependencies", {}).get("test", []))
    if not found:
        raise ValueError(f"{path}: no dependencies listed")
    return found


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m withhold.requirements pyproject.toml")
    print(" ".join(requirements(Path(sys.argv[1]))))
