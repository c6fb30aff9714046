"""A small LEF reader for the tests: each MACRO's SIZE, SITE and PIN order."""
import re


class LefError(Exception):
    pass


def macros(path):
    try:
        text = open(path).read()
    except OSError as e:
        raise LefError(f"{path}: cannot read: {e.strerror}") from None
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.S | re.M):
        body = m.group(2)
        size = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", body, re.M)
        site = re.search(r"^\s*SITE (\S+) ;", body, re.M)
        if not size or not site:
            raise LefError(f"{path}: MACRO {m.group(1)} has no SIZE or SITE")
        pins = re.findall(r"^\s*PIN (\S+)$", body, re.M)
        out[m.group(1)] = {"size": (round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000)),
                           "site": site.group(1), "pins": pins}
    if not out:
        raise LefError(f"{path}: no MACRO")
    return out
