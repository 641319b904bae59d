import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITED_PSP103 = ROOT / "build/psp103/psp103.osdi"


class RunError(Exception):
    pass


# DECKS

def inline(path, seen=()):
    """Text of a deck with every .include $ROOT/... replaced by the file, and $ROOT by the project."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if match:
            included = ROOT / match.group(1)
            if included in seen:
                raise RunError(f"{included} includes itself")
            lines.extend(inline(included, seen + (included,)).splitlines())
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def link_root_files(text, folder):
    """The deck with each project file named outside an .include linked into the run folder.

    ngspice lowercases the strings of a model card, so the sequencer's vvp, which d_cosim reads by path,
    is named by a lower-case link in the run folder, where ngspice runs, and not by its absolute path.
    """
    pattern = re.compile(re.escape(str(ROOT)) + r"/([^\s\"'\]]+)")

    def link(match):
        name = match.group(1).replace("/", "_").lower()
        target = Path(folder) / name
        if target.is_symlink() or target.exists():
            target.unlink()
        target.symlink_to(ROOT / match.group(1))
        return name

    lines = [line if re.match(r"\s*\.include\s", line, re.IGNORECASE) else pattern.sub(link, line)
             for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def compose(deck, header, netlist, vdd, params):
    """A run deck: the bench's title, the corner's header and cells, its body, and the corner's vdd last."""
    text = inline(ROOT / deck)
    title, _, body = text.partition("\n")
    body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE | re.IGNORECASE)
    settings = " ".join(f"{name}={value}" for name, value in params.items())
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        body.rstrip(),
        f".param vdd={vdd}" + (f" {settings}" if settings else ""),
        ".end",
        "",
    ])


def header_params(header):
    """Parameters that the corner's header sets, in order, so a composed deck can set them again last."""
    params = {}
    for line in Path(header).read_text().splitlines():
        if re.match(r"\.param\s", line, re.IGNORECASE):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                params[name.lower()] = value
    return params


# INIT WITH THE LIMITED PSP103

def limited_init(signoff_init):
    """signoff's start-up lines with the kit's PSP103 replaced by the build with voltage limiting."""
    if not LIMITED_PSP103.is_file():
        raise RunError(f"no {LIMITED_PSP103}; make psp103 builds it")
    lines = Path(signoff_init).read_text().splitlines()
    kit = [index for index, line in enumerate(lines) if re.match(r"osdi\s+\S*/psp103\.osdi\s*$", line)]
    if len(kit) != 1:
        raise RunError(f"{signoff_init} loads the kit's psp103.osdi {len(kit)} times, not once")
    lines[kit[0]] = f"osdi {LIMITED_PSP103}"
    return "\n".join(lines) + "\n"


# RUNS

def simulate(name, deck, environment, params=None, init=None):
    """Runs one deck in its own folder and returns the folder, the log and the CPU seconds.

    With init, ngspice starts from that text in place of signoff's start-up file.
    """
    folder = Path(environment["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck_text = compose(deck, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], environment["SIGNOFF_VDD"],
                        params or {})
    (folder / "run.sp").write_text(link_root_files(deck_text, folder))
    child = dict(os.environ)
    if init is not None:
        (folder / ".spiceinit").write_text(init)
        child["SPICE_USERINIT_DIR"] = str(folder)
    start = os.times()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=child)
    end = os.times()
    seconds = (end.children_user + end.children_system) - (start.children_user + start.children_system)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {result.returncode} (see {folder / 'run.log'})")
    for pattern in ("timestep too small", r"^\s*error", "simulation(s)? aborted", "no such vector", "failed"):
        found = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if found:
            raise RunError(f"{name}: '{found.group(0).strip()}' in {folder / 'run.log'}")
    return folder, text, seconds


def limited_simulate(name, deck):
    """Runs a deck at signoff's corner with the voltage-limited PSP103; returns the folder, vdd and CPU seconds.

    The corner's and the row's parameters go last, as signoff places them in a plain deck.
    """
    environment = dict(os.environ)
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SPICE_USERINIT_DIR")
               if not environment.get(key)]
    if missing:
        raise RunError(f"not set: {', '.join(missing)}")
    params = header_params(environment["SIGNOFF_HEADER"])
    vdd = params.pop("vdd", environment["SIGNOFF_VDD"])
    init = limited_init(Path(environment["SPICE_USERINIT_DIR"]) / ".spiceinit")
    folder, _, seconds = simulate(name, deck, dict(environment, SIGNOFF_VDD=vdd), params, init)
    return folder, float(vdd), seconds


def logged(text, name):
    """Value of a 'name = number' line that ngspice printed."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise RunError(f"no value of {name} in the log")
    try:
        return float(match.group(1))
    except ValueError:
        raise RunError(f"{name} is not a number: {match.group(1)}") from None
