# ---------------------------------------------------------------------------
# spice.py  Deck assembly and ngspice runs for command benches
# ---------------------------------------------------------------------------
import os
import re
import resource
import subprocess
from pathlib import Path

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ngspice prints these and still exits 0
FATAL = [
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"^\s*error", re.I | re.M),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"failed!", re.I),
]


# the kit's models need HSPICE-compatible parameter handling
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


class SimulationError(Exception):
    pass


def kit_subcircuits(names, library=KIT_CELLS):
    """Text of the kit's standard-cell subcircuits with the given names."""
    wanted = {name.lower() for name in names}
    found, lines, keep = set(), [], False
    with open(library) as handle:
        for line in handle:
            words = line.split()
            if words[:1] and words[0].lower() == ".subckt":
                keep = words[1].lower() in wanted
                if keep:
                    found.add(words[1].lower())
            if keep:
                lines.append(line)
            if words[:1] and words[0].lower() == ".ends":
                keep = False
    missing = wanted - found
    if missing:
        raise SimulationError(f"kit cells not found: {sorted(missing)}")
    return "".join(lines)


def corner_header(header_path, temperature=None):
    """The corner's model header, optionally at another temperature."""
    text = Path(header_path).read_text()
    if temperature is not None:
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {temperature}", text, flags=re.M)
        if count != 1:
            raise SimulationError(f"{header_path}: expected one .temp line, found {count}")
    return text


def run(deck_text, folder, name):
    """Write and run one deck in batch mode; returns (log text, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text(SPICEINIT)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name],
                            cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = log.read_text(errors="replace") if log.exists() else ""
    text += result.stdout
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {result.returncode}")
    for pattern in FATAL:
        match = pattern.search(text)
        if match:
            line = text[:match.end()].splitlines()[-1] if text[:match.end()] else match.group(0)
            raise SimulationError(f"{deck}: {line.strip()}")
    return text, cpu


def children_cpu():
    """CPU seconds of every ngspice run so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
