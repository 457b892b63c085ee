#!/usr/bin/env python3
# Corner crossings of the bias reference
import csv
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = Path("signoff/bias_ref.toml")
LIMITS = Path("signoff/bias_ref.limits.toml")
OUT = Path("build/crossings")
REPORT = Path(__file__).resolve().with_suffix(".out")
JOBS = 4
OUTPUTS = 8
SUPPLIES = (2.6, 3.8)
NEAR = 0.02
TEMPS = {"cold": -40, "hot": 125}

# Process and resistor corner at each end of the temperature range; None keeps the nominal resistors
CROSSINGS = ([("cold", process, res) for process in ("ss", "sf", "fs") for res in ("low", "high")]
             + [("hot", process, res) for process in ("ff", "sf", "fs") for res in ("low", "high")]
             + [("cold", "tt", None), ("hot", "tt", None)])
DRIFTS = [(process, res) for process in ("sf", "fs") for res in ("low", "high")]

# Rows that each bench holds at a crossing, the log of each run, and how many values of each figure a run prints
ROWS = {"dc": ("iout_spread", "icore"), "temp": ("tempco",), "temp_rtc": ("tempco_rtc",)}
LOGS = {"dc": "run.log", "temp": "run.log", "temp_rtc": "command.log"}
DECK_LOGS = {"temp": "run.log", "temp_rtc": "temp_rtc.log"}
PRINTED = {"iout_na": OUTPUTS, "icore_na": 1, "drift_pct": 2 * OUTPUTS}

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
SIM_FIGURE = re.compile(rf"\w+={NUMBER}(?:\.\.{NUMBER})?")
LOG_FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class CrossingError(RuntimeError):
    """A run that failed or a figure that cannot be read"""


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: int
    res: str | None
    locked: bool

    @property
    def resistors(self) -> str:
        return self.res or "nominal"


def crossings(corners: list[dict]) -> list[Crossing]:
    """Give each crossing a corner, the locked one where its settings match one."""
    found = []
    for end, process, res in CROSSINGS:
        temp = TEMPS[end]
        same = [corner for corner in corners
                if corner["process"] == process and corner["temp"] == temp and corner.get("res") == res]
        if same:
            found.append(Crossing(same[0]["name"], process, temp, res, True))
            continue
        name = f"{process}_{end}" + (f"_res_{res}" if res else "")
        if any(corner["name"] == name for corner in corners):
            raise CrossingError(f"the locked corner {name} has other settings than the crossing of that name")
        found.append(Crossing(name, process, temp, res, False))
    return found


def config_text(base: str, chosen: list[Crossing], path: Path) -> str:
    """Add a corner for each crossing that no locked corner gives."""
    # Let the bench temp_rtc read the resistor setting of a crossing from this configuration, because
    # the locked limits file does not name the crossings
    command = "pacebias drift --bench --cell bias_ref"
    if base.count(command) != 1:
        raise CrossingError(f"{CONFIG} runs the bench temp_rtc other than as '{command}'")
    base = base.replace(command, f"{command} --limits {path}")
    blocks = [f"# Written by doc/study/crossings.py from {CONFIG}, with a corner for each crossing\n{base.rstrip()}\n"]
    for crossing in chosen:
        if crossing.locked:
            continue
        lines = ["[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"',
                 f"vdd = {SUPPLIES[0]:g}", f"temp = {crossing.temp}"]
        if crossing.res:
            lines += [f'res = "{crossing.res}"', f'cap = "{crossing.res}"']
        blocks.append("\n".join(lines) + "\n")
    return "\n".join(blocks)


def held(row: dict, supply: float) -> bool:
    """Tell whether a row holds at a crossing at this supply."""
    if "corners" in row:
        return False
    at = row.get("at", {}).get("vdd")
    if at is None:
        return True
    return supply in (at if isinstance(at, list) else [at])


def mark(least: float, greatest: float, row: dict) -> str:
    """Judge the least and greatest value against a row, and call them near within NEAR of a limit's size."""
    low, high = row.get("min"), row.get("max")
    if (low is not None and least < low) or (high is not None and greatest > high):
        return "missed"
    if (low is not None and least - low <= NEAR * abs(low)) or (high is not None and high - greatest <= NEAR * abs(high)):
        return "near"
    return "met"


def run_lines(text: str, bench: str, names: list[str], supplies) -> dict:
    """Read the line that signoff prints for each run, or why the run gave no figures."""
    pattern = re.compile(rf"^{bench} (\S+) vdd=(\S+): (.*)$")
    printed = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            printed[(match[1], match[2])] = match[3]
    failures = {}
    for name in names:
        for supply in supplies:
            body = printed.get((name, f"{supply:g}"))
            if body is None:
                failures[(name, supply)] = "signoff printed no line for the run"
            elif not all(SIM_FIGURE.fullmatch(part) for part in body.split(", ")):
                failures[(name, supply)] = body.replace(f"{Path.cwd()}/", "")
    return failures


def read_values(path: Path) -> dict:
    """Read every value of values.csv by row and place, and refuse one not from the extracted netlist."""
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    found = {}
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise CrossingError(f"{path}: no header of row, where, value and netlist")
        for line, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path}:{line}: value {entry['value']!r} is not a number") from None
            if entry["netlist"] != "layout":
                raise CrossingError(f"{path}:{line}: taken on the {entry['netlist']} netlist, not the extracted one")
            found.setdefault((entry["row"], entry["where"]), []).append(value)
    return found


def printed_values(log: Path, figure: str) -> list[float]:
    """Read the values of a figure in a run's log, and refuse one that is not a number."""
    if not log.is_file():
        raise CrossingError(f"{log} is missing")
    found = []
    for line in log.read_text().splitlines():
        match = LOG_FIGURE.match(line)
        if match and match[1] == figure:
            if not re.fullmatch(NUMBER, match[2]):
                raise CrossingError(f"{log}: {figure} = {match[2]} is not a number")
            found.append(float(match[2]))
    return found


def collect(bench: str, text: str, folder: Path, names: list[str], supplies, rows: dict) -> tuple[dict, dict]:
    """Give the least and greatest value of each row at each run, and the runs that failed."""
    failures = run_lines(text, bench, names, supplies)
    values = read_values(folder / "spec" / "values.csv")
    figures = {}
    for name in names:
        for supply in supplies:
            if (name, supply) in failures:
                continue
            where = f"{name} vdd={supply:g}"
            log = folder / "spec" / bench / f"{name}_vdd_{supply:g}" / LOGS[bench]
            for row_name in ROWS[bench]:
                figure = rows[row_name]["figure"].split(".", 1)[1]
                printed = printed_values(log, figure)
                if len(printed) != PRINTED[figure]:
                    raise CrossingError(f"{log}: {len(printed)} values of {figure}, not {PRINTED[figure]}")
                found = values.get((row_name, where))

                # Take the values from the log where signoff leaves the whole row out of values.csv,
                # as it does when one run of the row failed
                if not found and failures and not any(key[0] == row_name for key in values):
                    found = printed
                if not found:
                    raise CrossingError(f"{folder}/spec/values.csv holds no {row_name} at {where}")
                figures[(name, supply, row_name)] = (min(found), max(found))
            if bench in DECK_LOGS:
                deck_log = log.with_name(DECK_LOGS[bench])
                figures[(name, supply, bench, "power-ups")] = deck_log.read_text().count("so the block powers up")
    return figures, failures


def simulate(config: Path, bench: str, names: list[str], supplies) -> tuple[str, Path, float]:
    """Run one bench with signoff sim at these corners and supplies."""
    folder = OUT / f"{bench}_{'_'.join(f'{supply:g}' for supply in supplies)}"
    command = ["signoff", "sim", str(config), bench, "--corner", ",".join(names),
               "--at", "vdd=" + ",".join(f"{supply:g}" for supply in supplies), "-j", str(JOBS), "--out", str(folder)]
    print(f"crossings: {bench} at {len(names)} corners and {', '.join(f'{s:g}' for s in supplies)} V", flush=True)
    start = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True)
    took = time.monotonic() - start
    text = done.stdout + done.stderr
    (OUT / f"{folder.name}.log").write_text(" ".join(command) + "\n" + text)
    print(text, end="", flush=True)
    print(f"crossings: {bench} took {took:.0f} s", flush=True)

    # Take exit 1 for a missed row, which this study judges itself, and refuse any other failure
    if done.returncode not in (0, 1):
        raise CrossingError(f"signoff sim exited with {done.returncode}: {text.strip()[-300:]}")
    return text, folder, took


def revision() -> str:
    """Name the commit, and say so where the tracked files differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True, check=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True, check=True)
    edited = [line[3:] for line in changed.stdout.splitlines() if line[3:] != shown(REPORT)]
    return commit.stdout.strip() + (" with uncommitted changes" if edited else "")


def shown(path: Path) -> str:
    return str(path.resolve().relative_to(Path.cwd().resolve()))


def verdicts(text: str) -> list[str]:
    return [line.replace(f"{Path.cwd()}/", "") for line in text.splitlines() if line.startswith("row ")]


def main():
    with open(LIMITS, "rb") as file:
        limits = tomllib.load(file)
    rows = {row["name"]: row for row in limits["spec"]}
    chosen = crossings(limits["corner"])
    names = [crossing.name for crossing in chosen]
    OUT.mkdir(parents=True, exist_ok=True)
    config = OUT / "bias_ref.toml"
    config.write_text(config_text(CONFIG.read_text(), chosen, config))
    print(f"crossings: wrote {config} with {sum(not c.locked for c in chosen)} corners more", flush=True)

    # Run dc at each supply apart, so that signoff's verdict on icore is its own at 3.8 V
    results, failures, times, lines = {}, {}, [], []
    for supply in SUPPLIES:
        text, folder, took = simulate(config, "dc", names, (supply,))
        figures, failed = collect("dc", text, folder, names, (supply,), rows)
        results.update(figures)
        failures.update({("dc",) + key: message for key, message in failed.items()})
        times.append(f"dc at {supply:g} V: {took:.0f} s")
        lines += [f"dc at {supply:g} V: {line}" for line in verdicts(text)]

    # Run temp and temp_rtc once at sf and fs with each resistor corner, because both sweep the temperature
    drifting = [c.name for c in chosen if (c.process, c.res) in DRIFTS and c.temp == TEMPS["cold"]]
    for bench in ("temp", "temp_rtc"):
        text, folder, took = simulate(config, bench, drifting, SUPPLIES)
        figures, failed = collect(bench, text, folder, drifting, SUPPLIES, rows)
        results.update(figures)
        failures.update({(bench,) + key: message for key, message in failed.items()})
        times.append(f"{bench}: {took:.0f} s")
        lines += [f"{bench}: {line}" for line in verdicts(text)]

    report = write_report(chosen, drifting, rows, results, failures, times, lines)
    REPORT.write_text(report)
    print(f"crossings: wrote {shown(REPORT)}")
    if failures:
        for (bench, name, supply), message in failures.items():
            print(f"crossings: {bench} at {name} and {supply:g} V failed: {message}", file=sys.stderr)
        sys.exit(f"crossings: {len(failures)} runs failed")


def write_report(chosen, drifting, rows, results, failures, times, lines) -> str:
    """Write the table of every crossing and the table of the drifts."""
    spread, icore = rows["iout_spread"], rows["icore"]
    out = [f"# Written by doc/study/crossings.py at commit {revision()} with signoff sim on the extracted netlist "
           f"of bias_ref, {JOBS} jobs; near is within {100 * NEAR:g} % of a limit",
           f"# dc: iout_spread {spread['min']:g} to {spread['max']:g} nA at {', '.join(f'{v:g}' for v in SUPPLIES)} V, "
           f"icore at most {icore['max']:g} nA at {icore['at']['vdd']:g} V",
           f"{'corner':<18} {'process':<7} {'temp':>5} {'resistors':<9} {'vdd':>4} {'least nA':>9} {'greatest nA':>11} "
           f"{'iout_spread':<11} {'icore nA':>8} icore"]
    for crossing in chosen:
        for supply in SUPPLIES:
            start = f"{crossing.name:<18} {crossing.process:<7} {crossing.temp:>5} {crossing.resistors:<9} {supply:>4g}"
            if ("dc", crossing.name, supply) in failures:
                out.append(f"{start} run failed: {failures[('dc', crossing.name, supply)]}")
                continue
            least, greatest = results[(crossing.name, supply, "iout_spread")]
            current = results[(crossing.name, supply, "icore")][1]
            judged = mark(current, current, icore) if held(icore, supply) else "-"
            out.append(f"{start} {least:>9.2f} {greatest:>11.2f} {mark(least, greatest, spread):<11} "
                       f"{current:>8.1f} {judged:<6}".rstrip())
    for bench, row_name in (("temp", "tempco"), ("temp_rtc", "tempco_rtc")):
        row = rows[row_name]
        out.append(f"# {bench}: {row_name} {row['min']:g} to {row['max']:g} % from -40 to 125 C against 27 C; the "
                   f"corner's temperature is not used")
        out.append(f"{'corner':<18} {'process':<7} {'resistors':<9} {'vdd':>4} {'least %':>8} {'greatest %':>10} "
                   f"{row_name:<10} {'power-ups':>9}")
        for crossing in chosen:
            if crossing.name not in drifting:
                continue
            for supply in SUPPLIES:
                start = f"{crossing.name:<18} {crossing.process:<7} {crossing.resistors:<9} {supply:>4g}"
                if (bench, crossing.name, supply) in failures:
                    out.append(f"{start} run failed: {failures[(bench, crossing.name, supply)]}")
                    continue
                least, greatest = results[(crossing.name, supply, row_name)]
                ups = results[(crossing.name, supply, bench, "power-ups")]
                out.append(f"{start} {least:>8.2f} {greatest:>10.2f} {mark(least, greatest, row):<10} {ups:>9}")
    out.append("# signoff's own verdicts over all the corners of each run, which --corner and --at set for every row")
    out += lines
    out.append("# times: " + ", ".join(times))
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if not CONFIG.is_file():
        sys.exit(f"crossings: no {CONFIG}; run this from the project's root")
    try:
        main()
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
