import argparse
import pathlib
import re
import sys
import tomllib

ROW = re.compile(r"^row (\w+), (\w+)\b(.*)$")


class OutcomeError(Exception):
    pass


def rows(log):
    """(name, met, rest of the line) of each row that a signoff sim log judges, in order; a row with no limit counts as met."""
    found = []
    for line in log.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match or match[2] not in ("met", "missed", "measured"):
            raise OutcomeError(f"a row the bench could not judge: {line}")
        found.append((match[1], match[2] != "missed", match[3].lstrip(" :,")))
    if not found:
        raise OutcomeError("the log judges no row, so the bench did not run")
    return found


def specification_rows(limits):
    """Names of the rows in the locked limits file, the specification's own."""
    return {row["name"] for row in tomllib.loads(pathlib.Path(limits).read_text()).get("spec", [])}


def pending_rows(pending, configuration):
    """Row names that the pending list holds open for the configuration, as CONFIGURATION:spec:ROW."""
    names = set()
    for line in pathlib.Path(pending).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == configuration and parts[1] == "spec":
            names.add(parts[2])
    return names


def summary(judged, locked, pending):
    """The lines to print and whether the run ends in an error: only a missed row of the specification is one."""
    met = [name for name, passed, _ in judged if passed]
    missed = [(name, rest) for name, passed, rest in judged if not passed]
    ours = [(name, rest) for name, rest in missed if name not in locked]
    theirs = [(name, rest) for name, rest in missed if name in locked]
    lines = [f"{len(met)} of {len(judged)} row results met: {', '.join(sorted(set(met))) or 'none'}."]
    for name, rest in ours:
        where = "open on the pending list" if name in pending else "NOT on the pending list"
        lines.append(f"Missed, a row of the project's own, {where}: {name}, {rest}")
    for name, rest in theirs:
        lines.append(f"Missed, a row of the specification: {name}, {rest}")
    if theirs:
        lines.append("FAILED: a row of the specification missed.")
    elif ours:
        lines.append("The bench ran and met every row of the specification that it holds; the misses above are the project's own rows.")
    else:
        lines.append("The bench ran and met every row that it holds.")
    return lines, bool(theirs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="what a signoff sim run met and missed, from its log")
    parser.add_argument("log", type=pathlib.Path)
    parser.add_argument("--limits", type=pathlib.Path, default=pathlib.Path("signoff/ricsel.limits.toml"))
    parser.add_argument("--pending", type=pathlib.Path, default=pathlib.Path("signoff/pending"))
    parser.add_argument("--configuration", default="ricsel")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.log.is_file():
            raise OutcomeError(f"{arguments.log} is missing, so the bench did not run")
        judged = rows(arguments.log.read_text())
        lines, failed = summary(judged, specification_rows(arguments.limits), pending_rows(arguments.pending, arguments.configuration))
    except (OSError, tomllib.TOMLDecodeError, OutcomeError) as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
