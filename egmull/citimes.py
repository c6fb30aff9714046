"""python3 -m egmull.citimes REPORT: each check's time from signoff's
report.json, one markdown line each, for reports/ci-times.md."""
import json
import sys


def lines(path):
    with open(path) as f:
        report = json.load(f)
    checks = report.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise SystemExit(f"{path}: no checks in the report")
    out = []
    for name, check in checks.items():
        if "seconds" not in check:
            raise SystemExit(f"{path}: check {name} has no time")
        out.append(f"  - signoff {name}: {check['seconds']:.1f} s ({check.get('status', '?')})")
    return out


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m egmull.citimes build/signoff/egmull/report.json")
    print("\n".join(lines(sys.argv[1])))
