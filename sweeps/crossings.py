"""Trim, match, noise and stability benches at the corner crossings; writes doc/crossings.md."""

import hashlib
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/ampvane.toml"
SWEEPS = ROOT / "sweeps"
WORK = ROOT / "build/longruns"
# parallel ngspice runs
JOBS = 4
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
LOGS = ("command.log", "post.log", "run.log")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = ""
    cap: str = ""
    hbt: str = ""

    def table(self):
        lines = ["[[corner]]", f'name = "{self.name}"', f'process = "{self.process}"',
                 f"vdd = {self.vdd}", f"temp = {self.temp}"]
        lines += [f'{key} = "{value}"' for key, value in
                  (("res", self.res), ("cap", self.cap), ("hbt", self.hbt)) if value]
        return "\n".join(lines) + "\n"

    def passives(self):
        chosen = [f"{key} {value}" for key, value in (("res", self.res), ("cap", self.cap)) if value]
        if self.res and self.res == self.cap == self.hbt:
            return f"all {self.res}"
        return ", ".join(chosen) or "typical"


def bcs(name, process, vdd, temp):
    return Corner(name, process, vdd, temp, "bcs", "bcs", "bcs")


def wcs(name, process, vdd, temp):
    return Corner(name, process, vdd, temp, "wcs", "wcs", "wcs")


CROSSINGS = (
    bcs("ss_cold_bcs", "ss", 1.08, -40),
    bcs("sf_cold_bcs", "sf", 1.08, -40),
    bcs("fs_cold_bcs", "fs", 1.08, -40),
    bcs("ss_cold_high_bcs", "ss", 1.32, -40),
    wcs("ff_hot_low_wcs", "ff", 1.08, 85),
    bcs("ff_hot_low_bcs", "ff", 1.08, 85),
    wcs("ff_cold_wcs", "ff", 1.32, -40),
    Corner("tt_cold", "tt", 1.20, -40),
    Corner("tt_hot", "tt", 1.20, 85),
    Corner("tt_res_bcs", "tt", 1.20, 27, res="bcs"),
    Corner("tt_res_wcs", "tt", 1.20, 27, res="wcs"),
    Corner("tt_cap_bcs", "tt", 1.20, 27, cap="bcs"),
    Corner("tt_cap_wcs", "tt", 1.20, 27, cap="wcs"),
)

BENCHES = ("trim", "match", "noise", "stability")
COLUMNS = (("code", "trim", "code", "{:.0f}"), ("trim", "trim", "trim", "{:.0f}"),
           ("gain_db", "trim", "gain_db", "{:.2f}"),
           ("gain_low_edge_db", "trim", "gain_low_edge_db", "{:.2f}"),
           ("gain_high_edge_db", "trim", "gain_high_edge_db", "{:.2f}"),
           ("gain_untrimmed_db", "trim", "gain_untrimmed_db", "{:.2f}"),
           ("s11_db", "match", "s11_db", "{:.2f}"), ("nf_db", "noise", "nf_db", "{:.2f}"),
           ("k_min", "stability", "k_min", "{:.3f}"), ("mu_cm_min", "stability", "mu_cm_min", "{:.3f}"))
# (label, figure, least, greatest)
LIMITS = (("conversion gain", "gain_db", 18.0, None),
          ("design window", "gain_db", 19.0, 21.5),
          ("low band edge", "gain_low_edge_db", 18.5, None),
          ("high band edge", "gain_high_edge_db", 18.5, None),
          ("S11", "s11_db", None, -10.0),
          ("NF", "nf_db", None, 5.0),
          ("K", "k_min", 1.0, None),
          ("mu_cm", "mu_cm_min", 1.0, None))


# shared by the long runs

def bench_deck(bench):
    """A long run's own deck sweeps/NAME.sp, or benches/NAME.sp where a sign-off bench shares it."""
    found = [folder / f"{bench}.sp" for folder in (SWEEPS, ROOT / "benches") if (folder / f"{bench}.sp").is_file()]
    if len(found) != 1:
        raise RuntimeError(f"the bench {bench} needs one deck in sweeps/ or benches/, found {len(found)}")
    return found[0].relative_to(ROOT)


def scratch_config(path, corners=(), bench=None):
    """The project's configuration with extra corners, under build/ and never committed.

    A bench name adds the long run's deck (bench_deck), whose post is sweeps/NAME.py --post.
    """
    text = CONFIG.read_text()
    text += "".join("\n" + corner.table() for corner in corners)
    if bench:
        text += (f'\n[[bench]]\nname = "{bench}"\ndeck = "{bench_deck(bench)}"\n'
                 f'post = "python3 sweeps/{bench}.py --post"\n')
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def run_signoff(config, benches, out, corners=None, samples=None, schematic=False, seed=None, at=(), jobs=JOBS,
                quiet=False):
    """signoff sim on its own output folder; returns its printout and the wall time in seconds."""
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "-j", str(jobs),
               "--out", str(out.relative_to(ROOT))]
    for name, values in at:
        command += ["--at", f"{name}={','.join(str(value) for value in values)}"]
    if corners:
        command += ["--corner", ",".join(corners)]
    if samples is not None:
        command += ["--samples", str(samples)]
    if seed is not None:
        command += ["--seed", str(seed)]
    if schematic:
        command.append("--schematic")
    print("$ " + " ".join(command), flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    seconds = time.monotonic() - start
    out.mkdir(parents=True, exist_ok=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout)
    if not quiet:
        print(result.stdout, flush=True)
    if "SIGNOFF ERROR" in result.stdout:
        raise RuntimeError(f"signoff could not run: {result.stdout.strip().splitlines()[-1]}")
    return result.stdout, seconds


def code_settings(code, step):
    """--at settings that hold the tank code and the trim step as the trim bench chose them."""
    settings = [(f"c{bit}", [(code >> bit) & 1]) for bit in range(4)]
    settings += [(f"t{bit}", [(step >> bit) & 1]) for bit in range(3)]
    return settings


def trim_figures(config, out, cases, schematic=False, jobs=JOBS, quiet=False):
    """The trim bench at each case: its figures by case, the netlist it simulated and its wall time."""
    printout, seconds = run_signoff(config, ["trim"], out, corners=cases, schematic=schematic, jobs=jobs,
                                    quiet=quiet)
    return {case: figures_in(out / "spec" / "trim" / case) for case in cases}, netlist_of(printout), seconds


def figures_in(folder):
    """Every 'name = number' line of a run's logs, the last of each name."""
    figures = {}
    for log in LOGS:
        path = Path(folder) / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def run_folder(out, bench, corner):
    return out / "spec" / bench / corner


def library_cells():
    with open(CONFIG, "rb") as stream:
        return tomllib.load(stream)["library"]["cells"]


def netlist_of(printout):
    """Which core the runs simulated, from signoff's closing line, which may shorten its list."""
    for line in printout.splitlines():
        if not line.startswith("Not a sign-off."):
            continue
        match = re.search(r"Schematic of (.*?)(?: and (\d+) more)?; runs in", line)
        if not match:
            return "the extracted mixer core"
        listed = re.split(r", | and ", match.group(1))
        total = len(listed) + int(match.group(2) or 0)
        if "mixer_core" in listed or total >= len(library_cells()):
            return "the schematic"
        return "the extracted mixer core"
    raise RuntimeError("signoff printed no closing line, so the netlist is unknown")


def git(root, *arguments):
    """Output of one git command in root; a missing git or a failing command raises."""
    try:
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise RuntimeError(f"git could not run: {error}") from error
    if result.returncode != 0:
        raise RuntimeError(f"git {' '.join(arguments)} failed in {root}: {result.stderr.strip()}")
    return result.stdout


def uncommitted_paths(root=ROOT):
    """Every path that git status reports as modified, staged, deleted or untracked, outside build/."""
    fields = git(root, "status", "--porcelain=v1", "-z", "--untracked-files=all").split("\0")
    paths = []
    index = 0
    while index < len(fields):
        entry = fields[index]
        index += 1
        if not entry:
            continue
        if len(entry) < 4 or entry[2] != " ":
            raise RuntimeError(f"git status printed an entry it cannot parse: {entry!r}")
        # A rename or copy is followed by its source path, which is reported as well.
        if {"R", "C"} & set(entry[:2]):
            paths.append(fields[index])
            index += 1
        paths.append(entry[3:])
    return sorted({path for path in paths if path != "build" and not path.startswith("build/")})


def spoken_list(words):
    if len(words) < 3:
        return " and ".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def commit_of(root=ROOT):
    """The short hash of HEAD, and every file that differs from it."""
    head = git(root, "rev-parse", "--short", "HEAD").strip()
    if not head:
        raise RuntimeError(f"git gave no commit for {root}")
    changed = uncommitted_paths(root)
    if changed:
        return f"{head}, with uncommitted changes in {spoken_list(changed)}"
    return head


def circuit_state():
    """A digest of the circuits, to tell whether they changed while a long run went on."""
    digest = hashlib.sha256()
    for path in [*sorted((ROOT / "circuits").glob("*.sp")), ROOT / "benches/rx_bench.sp", ROOT / "benches/ports.sp"]:
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def changed_note(start_state):
    """A sentence for the doc if the circuits changed during the run, else an empty string."""
    if circuit_state() == start_state:
        return ""
    return ("\nThe circuits changed while this run went on, so its figures may mix two versions of the "
            "design. Run it again on a settled tree.\n")


def generated_header(title, command, netlist, commit):
    return (f"# {title}\n\n"
            f"This file is generated by `{command}` on commit {commit}, from {netlist}. "
            f"Do not edit it by hand.\n")


def write_doc(name, text):
    path = ROOT / "doc" / name
    path.write_text(text)
    print(f"wrote {path.relative_to(ROOT)}")


def finish(name, text, state, failure=None):
    """Writes doc/NAME.md, noting a change of the circuits, and exits non-zero on a failure or a change."""
    changed = changed_note(state)
    write_doc(f"{name}.md", text + changed)
    if failure:
        sys.exit(f"{name}: {failure}")
    if changed:
        sys.exit(f"{name}: the circuits changed during the run")


def command_of(target):
    """The make target, with the option that moved the run to the schematic."""
    if "--schematic" in sys.argv[1:]:
        return f"{target} ARGS=--schematic"
    return target


def minutes(seconds):
    return f"{seconds / 60:.1f} min"


# crossings

def misses(figures):
    missed = []
    for label, figure, least, greatest in LIMITS:
        value = figures.get(figure)
        if value is None:
            missed.append(f"{label} (not measured)")
        elif least is not None and value < least or greatest is not None and value > greatest:
            missed.append(label)
    return missed


def main():
    work = WORK / "crossings"
    state, commit = circuit_state(), commit_of()
    config = scratch_config(work / "crossings.toml", CROSSINGS)
    out = work / "runs"
    printout, seconds = run_signoff(config, BENCHES, out, corners=[corner.name for corner in CROSSINGS],
                                    schematic="--schematic" in sys.argv[1:])
    netlist = netlist_of(printout)

    rows = []
    failed = []
    for corner in CROSSINGS:
        figures = {}
        for column, bench, figure, _ in COLUMNS:
            found = figures_in(run_folder(out, bench, corner.name))
            if figure in found:
                figures[column] = found[figure]
            elif f"{corner.name} {bench}" not in failed:
                failed.append(f"{corner.name} {bench}")
        cells = [corner.name, corner.process, f"{corner.vdd:.2f}", f"{corner.temp:g}", corner.passives()]
        cells += [form.format(figures[column]) if column in figures else "not measured"
                  for column, _, _, form in COLUMNS]
        cells.append(", ".join(misses(figures)) or "none")
        rows.append("| " + " | ".join(cells) + " |")

    header = ["Crossing", "Process", "vdd (V)", "Temp (C)", "Passives", "Code", "Trim step", "Gain (dB)",
              "Gain at 5.15 GHz (dB)", "Gain at 5.35 GHz (dB)", "Gain at reset (dB)", "S11 (dB)", "NF (dB)", "K min", "mu_cm min", "Misses"]
    text = generated_header("Benches at the corner crossings", command_of("make crossings"), netlist, commit)
    text += (f"\nThe trim, match, noise and stability benches were run at each crossing below, which lie "
             f"outside the five locked corners. Code and trim step are what the trim search chose at 27 C and "
             f"1.20 V on the crossing's own process and passives. The gains are read at the crossing's own "
             f"temperature and supply: at 5.2 GHz, at the band edges (5.15 GHz with the LO at 4.4 GHz and "
             f"5.35 GHz with the LO at 4.6 GHz, a 750 MHz IF), and at the reset code 8 and trim step 4 "
             f"at 5.2 GHz. The design window and the band edges are design targets, the floor of 18 dB "
             f"is the specification's. The last column names each limit that the crossing misses. The whole run took "
             f"{minutes(seconds)} with {JOBS} ngspice runs at a time.\n\n")
    text += "| Limit | Figure | Bound |\n|---|---|---|\n"
    for label, figure, least, greatest in LIMITS:
        bounds = ([f"at least {least:g}"] if least is not None else []) + \
                 ([f"at most {greatest:g}"] if greatest is not None else [])
        text += f"| {label} | {figure} | {' and '.join(bounds)} |\n"
    text += "\n| " + " | ".join(header) + " |\n|" + "---|" * len(header) + "\n" + "\n".join(rows) + "\n"
    if failed:
        text += f"\nThese runs gave no figure: {', '.join(failed)}. Their logs are under build/longruns/crossings/runs/spec.\n"
    finish("crossings", text, state, f"{len(failed)} runs gave no figure" if failed else None)


if __name__ == "__main__":
    main()
