"""python3 -m egmull.deps: exit 0 when every package pyproject.toml names
(with the test extra) is installed at a version it allows, else 1."""
import re
import sys
import tomllib
from importlib import metadata


def wanted(path="pyproject.toml"):
    with open(path, "rb") as f:
        project = tomllib.load(f)["project"]
    return project["dependencies"] + project["optional-dependencies"]["test"]


def satisfied(req):
    m = re.fullmatch(r"([A-Za-z0-9_.-]+)\s*(==|>=)\s*([0-9.]+)", req)
    if not m:
        raise SystemExit(f"pyproject.toml: cannot read requirement '{req}'")
    name, op, version = m.groups()
    try:
        have = metadata.version(name)
    except metadata.PackageNotFoundError:
        return False
    key = lambda v: [int(x) for x in re.findall(r"\d+", v)]
    return have == version if op == "==" else key(have) >= key(version)


if __name__ == "__main__":
    missing = [r for r in wanted() if not satisfied(r)]
    for r in missing:
        print(f"needs {r}")
    sys.exit(1 if missing else 0)
