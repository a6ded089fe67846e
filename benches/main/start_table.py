"""Write the start table of the main bench (benches/main/main.sch) from the settled schematic runs of the
rectifier sizing (sizing/rectifier.json): VOUT at t = 0 for each corner at 2.0 V and 3.0 V.

Run it from the project's root after the sizing changes: python3 benches/main/start_table.py
With --check it only compares and exits non-zero when the schematic's table differs."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
BENCH = ROOT / "benches/main/main.sch"
SIZING = ROOT / "sizing/rectifier.json"
CORNERS = ("tt", "ss", "ff")
AMPLITUDES = ("2.0", "3.0")
BEGIN = "* start table begins"
END = "* start table ends"


class TableError(ValueError):
    pass


def table_lines(start_vout):
    """The csparam lines of the table, from start_vout[corner][amplitude] in volts."""
    lines = [BEGIN,
             "* VOUT at t = 0 from the settled schematic runs of the sizing, written by benches/main/start_table.py",
             "* from sizing/rectifier.json; edit the script or the sizing, not these lines"]
    for corner in CORNERS:
        values = []
        for amplitude in AMPLITUDES:
            try:
                value = float(start_vout[corner][amplitude])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"the sizing gives no start value for {corner} at {amplitude} V") from None
            if not 0 < value < float(amplitude):
                raise TableError(f"the start value {value:g} V for {corner} at {amplitude} V is not between 0 and the amplitude")
            values.append(f"start_{corner}_{amplitude.replace('.', 'v')}={value:.6f}")
        lines.append(".csparam " + " ".join(values))
    lines.append(END)
    return lines


def replace_table(text, lines):
    """The schematic's text with the lines between the two markers replaced."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"the bench holds no single '{BEGIN}' ... '{END}' block")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + "\n".join(lines) + tail


def main(argv):
    start_vout = json.loads(SIZING.read_text())["start_vout"]
    text = BENCH.read_text()
    wanted = replace_table(text, table_lines(start_vout))
    if "--check" in argv:
        if wanted != text:
            print(f"{BENCH.relative_to(ROOT)}: the start table differs from sizing/rectifier.json", file=sys.stderr)
            return 1
        return 0
    BENCH.write_text(wanted)
    print(f"wrote the start table of {BENCH.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except TableError as error:
        sys.exit(f"{sys.argv[0]}: {error}")
