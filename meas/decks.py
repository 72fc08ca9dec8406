# ---------------------------------------------------------------------------
# decks.py  deck assembly and ngspice runs for command benches
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import resource
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPICEINIT = """\
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
"""
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class DeckError(RuntimeError):
    pass


def inline(text, folder, root, depth=0):
    """The deck with every relative .include replaced by the file's own lines."""
    if depth > 8:
        raise DeckError("includes nested too deep")
    lines = []
    for line in text.splitlines():
        line = line.replace("$ROOT", str(root))
        found = INCLUDE.match(line.strip())
        if found and not os.path.isabs(found.group(1)):
            path = pathlib.Path(folder) / found.group(1)
            try:
                body = path.read_text()
            except OSError as error:
                raise DeckError(f"cannot read {path}: {error}") from error
            lines.append(f"* from {path.name}")
            lines.extend(inline(body, path.parent, root, depth + 1).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def build_deck(template, header, netlist, names):
    """The deck with the corner's header after its own defaults, so the header wins."""
    for key, value in names.items():
        template = template.replace(f"@{key}@", value)
    if "@" in template:
        raise DeckError("deck template has an unfilled name")
    lines = template.splitlines()
    defaults = [k for k, line in enumerate(lines) if line.startswith(".param vdd=")]
    if len(defaults) != 1:
        raise DeckError("deck template needs one .param vdd= line of defaults")
    k = defaults[0] + 1
    lines[k:k] = [f".include {header}", f".include {netlist}"]
    return "\n".join(lines) + "\n"


def prepare(bench, folder, names=None, root=ROOT):
    """Write bench/BENCH.sp into the run folder, ready for ngspice."""
    names = dict(names or {})
    names.setdefault("ROOT", str(root))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise DeckError(f"{error.args[0]} is not set") from error
    source = pathlib.Path(root) / "bench" / f"{bench}.sp"
    try:
        template = source.read_text()
    except OSError as error:
        raise DeckError(f"cannot read {source}: {error}") from error
    deck = inline(build_deck(template, header, netlist, names), source.parent, root)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder / f"{bench}.sp"


def copy_logic(folder, root=ROOT):
    """A private copy of the chopper logic, so a rebuild elsewhere cannot reach this run."""
    target = pathlib.Path(folder) / "chopgen.vvp"
    try:
        shutil.copyfile(pathlib.Path(root) / "build" / "chopgen.vvp", target)
    except OSError as error:
        raise DeckError(f"cannot copy the chopper logic: {error}") from error
    return target


def start(deck):
    """ngspice on one deck in its own folder, one thread, log beside it."""
    deck = pathlib.Path(deck)
    log = open(deck.with_suffix(".log"), "w")
    try:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise DeckError(f"cannot start ngspice: {error}") from error
    finally:
        log.close()


def finish(process, deck):
    """Wait for a run and fail on any ngspice error."""
    deck = pathlib.Path(deck)
    code = process.wait()
    text = deck.with_suffix(".log").read_text(errors="replace")
    if code != 0 or "simulation(s) aborted" in text or "\nError" in text:
        raise DeckError(f"ngspice failed on {deck.name} (exit {code}), see {deck.with_suffix('.log')}")
    return text


def run(deck):
    return finish(start(deck), deck)


def run_all(paths):
    """Several decks side by side; every run is waited for before any error is raised."""
    running = [(start(deck), deck) for deck in paths]
    logs, errors = [], []
    for process, deck in running:
        try:
            logs.append(finish(process, deck))
        except DeckError as error:
            errors.append(str(error))
    if errors:
        raise DeckError("; ".join(errors))
    return logs


def echoed(text, name):
    """A figure that a deck printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise DeckError(f"{name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError as error:
        raise DeckError(f"{name} = {found[0]} is not a number") from error


def cpu_minutes():
    """User and system time of this process and the runs it waited for, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60.0


def print_figures(result):
    """Print a command bench's figures with its CPU as 'name = value' lines."""
    result["cpu_min"] = cpu_minutes()
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
