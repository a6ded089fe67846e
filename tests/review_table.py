"""Reader of the design review table (a reStructuredText list-table) and its cross-checks."""

import re
from pathlib import Path

HEADER = ("Finding", "Failing case", "Severity", "Fix or reason for none", "Covered by")
SEVERITIES = ("high", "medium", "low")
PENDING_ROW = re.compile(r"(primitives|rectifier|unbuilt):[\w.:-]+")
PATH = re.compile(r"\.?[\w-]+(/[\w.-]+)+")


class TableError(ValueError):
    pass


def _indent(line):
    return len(line) - len(line.lstrip(" "))


def read_table(text):
    """Return the body rows of the one list-table in text, each a list of five cell strings."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip().startswith(".. list-table::")]
    if len(starts) != 1:
        raise TableError(f"expected one list-table, found {len(starts)}")
    base = _indent(lines[starts[0]])

    # directive options
    options = {}
    number = starts[0] + 1
    while number < len(lines) and lines[number].strip().startswith(":"):
        match = re.fullmatch(r" +:([\w-]+):(.*)", lines[number])
        if not match or _indent(lines[number]) <= base:
            raise TableError(f"line {number + 1}: garbled option {lines[number].strip()!r}")
        options[match[1]] = match[2].strip()
        number += 1
    if options.get("header-rows") != "1":
        raise TableError("the table must have exactly one header row (:header-rows: 1)")
    if "widths" in options and len(options["widths"].split()) != len(HEADER):
        raise TableError(f"the widths option names {len(options['widths'].split())} columns, not {len(HEADER)}")

    # rows and cells
    rows = []
    item = None
    for number in range(number, len(lines)):
        line = lines[number]
        if not line.strip():
            continue
        indent = _indent(line)
        if indent <= base:
            break
        body = line[indent:].rstrip()
        row_start = re.fullmatch(r"\* -(?: +(.*))?", body)
        cell_start = re.fullmatch(r"-(?: +(.*))?", body)
        if row_start and item in (None, indent):
            item = indent
            rows.append([row_start[1] or ""])
        elif cell_start and rows and indent == item + 2:
            rows[-1].append(cell_start[1] or "")
        elif rows and indent >= item + 4:
            rows[-1][-1] = (rows[-1][-1] + " " + body.strip()).strip()
        else:
            raise TableError(f"line {number + 1}: not part of a table row: {body!r}")

    if not rows:
        raise TableError("the table has no rows")
    if tuple(rows[0]) != HEADER:
        raise TableError(f"header is {rows[0]}, expected {list(HEADER)}")
    for index, row in enumerate(rows[1:], start=1):
        if len(row) != len(HEADER):
            raise TableError(f"row {index} has {len(row)} cells, expected {len(HEADER)}")
    return rows[1:]


def read_pending(text):
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def check(text, pending, root):
    """Return the table's rows, or raise TableError listing every problem found."""
    rows = read_table(text)
    problems = []
    for index, row in enumerate(rows, start=1):
        finding = f"row {index}"
        match = re.match(r"R(\d+)\.", row[0])
        if not match or int(match[1]) != index:
            problems.append(f"{finding}: the finding must start with R{index}.")
        else:
            finding = f"R{index}"
        for column, cell in zip(HEADER, row):
            if not cell.strip():
                problems.append(f"{finding}: the cell {column!r} is empty")
        if row[2] and row[2] not in SEVERITIES:
            problems.append(f"{finding}: severity {row[2]!r} is none of {', '.join(SEVERITIES)}")
        for literal in re.findall(r"``([^`]+)``", " ".join(row)):
            if PENDING_ROW.fullmatch(literal):
                if literal not in pending:
                    problems.append(f"{finding}: pending row {literal} is not in the pending list")
                continue
            for word in literal.split():
                if PATH.fullmatch(word) and not (Path(root) / word).exists():
                    problems.append(f"{finding}: {word} does not exist")
    if problems:
        raise TableError("; ".join(problems))
    return rows


def check_files(document, pending, root):
    try:
        text = Path(document).read_text()
        rows = read_pending(Path(pending).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read {error.filename or document}: {error}") from error
    return check(text, rows, root)
