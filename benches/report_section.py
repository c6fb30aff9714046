class SectionError(Exception):
    pass


def replace(text, heading, body, name):
    """text with the section under heading replaced by body (appended if absent)."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.rstrip() == heading]
    if len(starts) > 1:
        raise SectionError(f"{name} has the heading '{heading}' {len(starts)} times")
    if not starts:
        return text.rstrip("\n") + "\n\n" + body.rstrip("\n") + "\n"
    start = starts[0]
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("## ")), len(lines))
    before = "\n".join(lines[:start])
    after = "\n".join(lines[end:])
    result = (before + "\n" if before else "") + body.rstrip("\n") + "\n"
    if after:
        result += "\n" + after + "\n"
    return result


def write(report, heading, body):
    if not report.exists():
        raise SectionError(f"{report} is missing; it holds the title and the other runners' sections")
    report.write_text(replace(report.read_text(), heading, body, report.name))
