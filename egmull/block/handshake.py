import argparse
import re
import sys

NUMBER = r"(\d+)"
TIME = r"(\d+(?:\.\d+)?)"
FORMS = {
    "send": re.compile(rf"HS send {NUMBER} {NUMBER} {TIME}$"),
    "recv": re.compile(rf"HS recv {NUMBER} {NUMBER} {TIME}$"),
    "error": re.compile(rf"HS error (\S.*) {TIME}$"),
    "end": re.compile(rf"HS end sent={NUMBER} received={NUMBER} events={NUMBER} {TIME}$"),
    "hang": re.compile(rf"HS hang events={NUMBER} {TIME}$"),
}


class TraceError(Exception):
    pass


# PARSING

def parse(lines):
    """The HS lines of a trace as (kind, fields, line number) in trace order."""
    trace = []
    for number, line in enumerate(lines, 1):
        if not line.startswith("HS "):
            continue
        line = line.rstrip()
        kind = (line.split() + [""])[1]
        match = FORMS[kind].match(line) if kind in FORMS else None
        if match is None:
            raise TraceError(f"line {number}: garbled trace line: {line}")
        words = match.groups()
        if kind == "error":
            fields = {"text": words[0], "time": float(words[1])}
        else:
            names = {"send": ("token", "value"), "recv": ("token", "value"),
                     "end": ("sent", "received", "events"), "hang": ("events",)}[kind]
            fields = {name: int(word) for name, word in zip(names, words)}
            fields["time"] = float(words[-1])
        trace.append((kind, fields, number))
    return trace


# CHECKS

def spaced(numbers):
    return " ".join(map(str, numbers))


def check(trace, tokens):
    """Failures of a parsed trace against a run of the given token count; empty means it passed."""
    failures = []
    sends = [(fields, number) for kind, fields, number in trace if kind == "send"]
    receives = [(fields, number) for kind, fields, number in trace if kind == "recv"]
    ends = [(fields, number) for kind, fields, number in trace if kind == "end"]

    for kind, fields, number in trace:
        if kind == "error":
            failures.append(f"line {number}: the env saw a protocol error: {fields['text']}")
        elif kind == "hang":
            failures.append(f"line {number}: hang, the event limit was passed after {fields['events']} events")

    # Sends
    sent_order = [fields["token"] for fields, _ in sends]
    for fields, number in sends:
        if not 1 <= fields["token"] <= tokens:
            failures.append(f"line {number}: send of token {fields['token']} is outside tokens 1 to {tokens}")
    if any(later <= earlier for earlier, later in zip(sent_order, sent_order[1:])):
        failures.append(f"tokens were not sent once each in order: {spaced(sent_order)}")
    unsent = [token for token in range(1, tokens + 1) if token not in sent_order]
    if unsent:
        failures.append(f"tokens never sent: {spaced(unsent)}")
    value_of, token_of = {}, {}
    for fields, _ in sends:
        value_of.setdefault(fields["token"], fields["value"])
        token_of.setdefault(fields["value"], fields["token"])

    # Receives
    arrived = []
    for position, (fields, number) in enumerate(receives, 1):
        if fields["token"] != position:
            failures.append(f"line {number}: receive numbered {fields['token']} is receive {position}")
        if position > tokens:
            failures.append(f"line {number}: receive {position} is extra, only {tokens} tokens were sent")
        if fields["value"] in token_of:
            arrived.append(token_of[fields["value"]])
        else:
            failures.append(f"line {number}: receive {position} carries {fields['value']}, which no token was sent with")
    lost = [token for token in range(1, tokens + 1) if token in value_of and token not in arrived]
    if lost:
        failures.append(f"tokens lost, sent and never received: {spaced(lost)}")
    for token in sorted(set(arrived)):
        if arrived.count(token) > 1:
            failures.append(f"token {token} duplicated: received {arrived.count(token)} times")
    first_arrivals = list(dict.fromkeys(arrived))
    if first_arrivals != sorted(first_arrivals):
        failures.append(f"tokens received out of order: {spaced(first_arrivals)}")

    # End of run
    if not ends:
        failures.append("no end line, so the run hung or stopped early")
    for fields, number in ends:
        if fields["sent"] != tokens or fields["received"] != tokens:
            failures.append(f"line {number}: end line counts sent={fields['sent']} received={fields['received']}, "
                            f"expected {tokens} each")
    if len(ends) > 1:
        failures.append(f"{len(ends)} end lines")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m egmull.block.handshake",
                                     description="Check an HS trace of the handshake testbench.")
    commands = parser.add_subparsers(dest="command", required=True)
    check_command = commands.add_parser("check", help="check a trace file")
    check_command.add_argument("trace")
    check_command.add_argument("--tokens", type=int, required=True)
    args = parser.parse_args(argv)

    try:
        with open(args.trace) as f:
            failures = check(parse(f.read().splitlines()), args.tokens)
    except (OSError, TraceError) as error:
        failures = [str(error)]
    if failures:
        print("\n".join(failures))
        return 1
    print("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
