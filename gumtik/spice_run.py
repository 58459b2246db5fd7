"""ngspice runs for command benches"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SpiceError(RuntimeError):
    pass


def environment():
    """Header and netlist that signoff hands a command bench, and its folder."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not set: {', '.join(missing)}; run this through signoff")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


def write_spiceinit(directory):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    text = "\n".join(lines) + "\n"

    # Replace the file whole, and only when it differs: a run started a moment
    # earlier in the same folder may still be reading it.
    target = directory / ".spiceinit"
    if target.is_file() and target.read_text() == text:
        return
    partial = directory / ".spiceinit.new"
    partial.write_text(text)
    os.replace(partial, target)


def inline(path, skip_cells=True):
    """A bench fragment's text with its own .include lines of project cells dropped."""
    kept = []
    for line in (ROOT / path).read_text().splitlines():
        if skip_cells and re.match(r"\s*\.include\s+spice/", line, re.IGNORECASE):
            continue
        kept.append(line)
    return "\n".join(kept)


def deck(title, header, netlist, body):
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def start(directory, name, text):
    """Write NAME.sp in directory and start ngspice on it in batch mode."""
    directory.mkdir(parents=True, exist_ok=True)
    write_spiceinit(directory)
    (directory / f"{name}.sp").write_text(text)
    print(f"ngspice {name} started", flush=True)
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=directory,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)


def finish(directory, name, process):
    """Wait for a run and return its log; a failed run raises."""
    code = process.wait()
    log = (directory / f"{name}.log").read_text(errors="replace")
    # A stop breakpoint prints 'simulation interrupted' too, so only an error counts
    fatal = re.search(r"^(Error.*|.*interrupted due to error.*|.*no simulations run.*|.*timestep too small.*)$",
                      log, re.MULTILINE | re.IGNORECASE)
    if code != 0 or fatal:
        reason = fatal.group(0) if fatal else f"exit code {code}"
        raise SpiceError(f"ngspice {name} failed: {reason} (see {directory / name}.log)")
    print(f"ngspice {name} finished", flush=True)
    return log


def run_all(directory, decks, jobs):
    """Run named decks, at most jobs at once, and return their logs by name."""
    pending = list(decks.items())
    running = {}
    logs = {}
    while pending or running:
        while pending and len(running) < jobs:
            name, text = pending.pop(0)
            running[name] = start(directory, name, text)
        name = next(iter(running))
        logs[name] = finish(directory, name, running.pop(name))
    return logs


def value(log, name):
    """The number printed as 'name = number' in a log; absent or garbled raises."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
    if not match:
        raise SpiceError(f"no value for {name} in the log")
    return float(match.group(1))
