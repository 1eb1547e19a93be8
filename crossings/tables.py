import argparse
import re
import sys
from pathlib import Path

# FIGURES SHOWN FOR EACH BENCH
# A bench not listed here shows every figure it printed.
FIGURES = {
    "conversion": ["code", "step_mv", "droop_mv", "power_uw", "charge_fc"],
    "powerdown": ["ipd_na", "ipd_vdd_na", "ipd_vdd5_na"],
    "noise": ["noise_lsb", "noise_column_lsb", "noise_ktc_lsb", "noise_gain", "pixel_uv_per_electron"],
    "stability": ["phase_margin_deg", "unity_mhz", "dc_gain_db"],
    "startup": ["settle_ns", "empty_settle_ns", "full_settle_ns"],
    "fullscale": ["code", "step_mv", "droop_mv", "ramp_at_trip_v", "column_at_trip_v", "charge_fc",
                  "search_runs"],
}
HEADER = ("command", "started", "finished", "exit")
VERDICT = re.compile(r"(met|missed|not measured)(?: on (?:the )?(.+))?")


class PrintoutError(RuntimeError):
    pass


class Run:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise PrintoutError(f"no printout {self.path}")
        lines = self.path.read_text().splitlines()
        header = {}
        body = []
        for line in lines:
            key, _, value = line.partition(": ")
            if key in HEADER:
                header[key] = value.strip()
            else:
                body.append(line)
        missing = [key for key in HEADER if key not in header]
        if missing:
            raise PrintoutError(f"{self.path} lacks its {', '.join(missing)} line; the run may not have finished")
        self.command, self.started, self.finished = header["command"], header["started"], header["finished"]
        try:
            self.exit = int(header["exit"])
        except ValueError:
            raise PrintoutError(f"{self.path}: exit status '{header['exit']}' is not a number") from None
        match = re.fullmatch(r"signoff sim .*?(\S+\.toml) (\w+) --corner (\w+)", self.command)
        if not match:
            raise PrintoutError(f"{self.path}: '{self.command}' is not one bench at one corner")
        self.config, self.bench, self.corner = match.groups()

        self.figures = {}
        self.failure = None
        self.rows = []
        lead = f"{self.bench} {self.corner}: "
        printed = [line[len(lead):] for line in body if line.startswith(lead)]
        if printed:
            self.read_figures(printed[0])
        else:
            text = " ".join(line.strip() for line in body if line.strip())
            self.failure = text or "nothing printed"
        for line in body:
            row = re.fullmatch(r"row (\w+), ([^:]+): (.*)", line)
            if row:
                verdict = VERDICT.fullmatch(row.group(2))
                if not verdict:
                    raise PrintoutError(f"{self.path}: unknown verdict '{row.group(2)}' of row {row.group(1)}")
                self.rows.append((row.group(1), verdict.group(1), verdict.group(2), row.group(3)))

    def read_figures(self, text):
        pairs = [re.fullmatch(r"(\w+)=(\S+)", item) for item in text.split(", ")]
        if not all(pairs) or not all(is_number(pair.group(2)) for pair in pairs):
            self.failure = text
            return
        self.figures = {pair.group(1): pair.group(2) for pair in pairs}

    def crash(self):
        """Why the run gave no usable figure, or None."""
        if self.exit not in (0, 1):
            return f"signoff exited with {self.exit}"
        if self.failure:
            return self.failure
        if not self.figures:
            return "no figure printed"
        unmeasured = [name for name, verdict, _, _ in self.rows if verdict == "not measured"]
        if unmeasured:
            return f"row {', '.join(unmeasured)} not measured"
        return None


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def ordered(values):
    return list(dict.fromkeys(values))


# RESTRUCTUREDTEXT

def table(title, header, rows):
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    body = [rule, line(header), rule] + [line(row) for row in rows] + [rule]
    return [f".. table:: {title}", ""] + ["   " + text for text in body]


def figure_tables(runs):
    lines = []
    for bench in ordered(run.bench for run in runs):
        own = [run for run in runs if run.bench == bench]
        names = FIGURES.get(bench) or ordered(name for run in own for name in run.figures)
        rows = []
        for run in own:
            if run.crash():
                rows.append([run.corner] + ["no run"] * len(names))
            else:
                rows.append([run.corner] + [run.figures.get(name, "not printed") for name in names])
        lines += table(bench, ["Corner"] + [f"``{name}``" for name in names], rows)
        lines.append("")
    return lines


def verdict_table(runs):
    netlists = {netlist for run in runs for _, _, netlist, _ in run.rows if netlist}
    corners = ordered(run.corner for run in runs)
    names = ordered(name for run in runs for name, _, _, _ in run.rows)
    if not names:
        return ["No run printed a row verdict.", ""]
    cells = {}
    for run in runs:
        for name, verdict, netlist, detail in run.rows:
            value = re.match(r"(\S+(?: [^\s(]+)?)", detail)
            text = verdict if verdict == "not measured" else f"{verdict}, {value.group(1) if value else detail}"
            if len(netlists) > 1 and netlist:
                text += f" ({netlist})"
            cells[name, run.corner] = text
    rows = [[f"``{name}``"] + [cells.get((name, corner), "") for corner in corners] for name in names]
    lines = table("Row verdicts", ["Row"] + corners, rows)
    lines.append("")
    if len(netlists) == 1:
        lines += [f"Every verdict was judged on the {netlists.pop()}.", ""]
    return lines


def block(runs):
    configs = ordered(run.config for run in runs)
    starts = sorted(run.started for run in runs)
    ends = sorted(run.finished for run in runs)
    started = f"at {starts[0]}" if starts[0] == starts[-1] else f"between {starts[0]} and {starts[-1]}"
    lines = [
        f"Generated by ``crossings/tables.py`` from the printouts of {len(runs)} runs of "
        f"``signoff sim -j 1 --out build/crossings/NAME/BENCH.CORNER {' '.join(configs)} BENCH --corner CORNER``, "
        f"started {started} and finished by {ends[-1]}.",
        "",
    ]
    lines += figure_tables(runs)
    if any(run.rows for run in runs):
        lines += verdict_table(runs)
    crashes = [(run, run.crash()) for run in runs if run.crash()]
    if crashes:
        lines += ["These runs gave no figures:", ""]
        lines += [f"- {run.bench} at {run.corner} (exit {run.exit}): {reason}" for run, reason in crashes]
        lines.append("")
    return lines


def write_block(document, name, lines):
    """Put lines between '.. begin NAME' and '.. end NAME' in the document, or append them."""
    begin, end = f".. begin {name}", f".. end {name}"
    text = document.read_text() if document.is_file() else ""
    old = text.splitlines()
    new = [begin, ""] + lines + [end]
    if begin in old:
        first = old.index(begin)
        if end not in old[first:]:
            raise PrintoutError(f"{document} has '{begin}' but no '{end}' after it")
        last = old.index(end, first)
        old[first:last + 1] = new
    elif end in old:
        raise PrintoutError(f"{document} has '{end}' but no '{begin}' before it")
    else:
        old += ([""] if old else []) + new
    document.write_text("\n".join(old) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Tables of crossing and full-scale runs from their printouts.")
    parser.add_argument("--doc", type=Path, help="document whose block to rewrite; stdout without it")
    parser.add_argument("--block", help="name of the block in the document")
    parser.add_argument("printouts", nargs="+", type=Path)
    options = parser.parse_args(arguments)
    if options.doc and not options.block:
        parser.error("--doc needs --block")
    try:
        runs = [Run(path) for path in options.printouts]
        lines = block(runs)
        if options.doc:
            write_block(options.doc, options.block, lines)
            print(f"rewrote block {options.block} of {options.doc}")
        else:
            print("\n".join(lines))
    except PrintoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    crashes = [run for run in runs if run.crash()]
    for run in crashes:
        print(f"error: {run.bench} at {run.corner} gave no figures: {run.crash()} ({run.path})", file=sys.stderr)
    return 1 if crashes else 0


if __name__ == "__main__":
    sys.exit(main())
