"""Bench steps kept in the build tree, so that a step whose inputs have not changed is simulated once."""

import fcntl
import hashlib
import json
import os
import shutil
from pathlib import Path

import simulate

ROOT = Path(__file__).resolve().parent.parent

# Relative to the project's root, so that a copy of the project and its build keeps its own store.
STORE = Path("build") / "steps"

# Every step reads the benches' code and the RTL. Only the steps named here read the model, the
# channel ladder or the routed stream delays, so a change of one alone leaves the block steps' results
# standing. Decks and cells are not in the key: each stored entry records the decks, included files
# and subcircuits that it ran.
SOURCES = ("benches/*.py", "rtl/*.sv", "tb/*.sv")
MODEL_SOURCES = ("model/*.py",)
MODEL_STEPS = ("model", "training", "lane")
CHANNEL_SOURCES = ("channel/*.py", "channel/*.sp")
CHANNEL_STEPS = ("model", "lane")
DELAY_SOURCES = ("flow/stream_delay.txt", "flow/run.py")
DELAY_STEPS = ("lane",)

# Corner and study settings that a step's decks see through the environment.
SETTING_PREFIXES = ("SIGNOFF_", "CODAT_")
NOT_SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

ABSENT = "absent"


class StoreError(RuntimeError):
    pass


# FINGERPRINTS

def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def fingerprint(value):
    """A figure's identity: a file's contents where it names a file, else its exact text."""
    if isinstance(value, (str, os.PathLike)) and Path(value).is_file():
        return "file " + file_digest(value)
    if hasattr(value, "dtype") and getattr(value, "shape", None) == ():
        value = value.item()
    if isinstance(value, float):
        return "float " + value.hex()
    return json.dumps(value, sort_keys=True, default=str)


def netlist_digest(path):
    """Digest of a deck's lines less its comment lines, which name the bench that wrote it."""
    lines = [line for line in Path(path).read_text().splitlines() if not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def source_files(step, root=ROOT):
    patterns = (SOURCES + (MODEL_SOURCES if step in MODEL_STEPS else ())
                + (CHANNEL_SOURCES if step in CHANNEL_STEPS else ())
                + (DELAY_SOURCES if step in DELAY_STEPS else ()))
    files = sorted({path for pattern in patterns for path in root.glob(pattern) if path.is_file()})
    if not files:
        raise StoreError(f"no sources under {root}")
    return files


def step_key(step, environment=None, root=ROOT):
    """Digest of what a step reads besides the figures and the decks: the project's code, the
    corner's header and the settings in the environment."""
    environment = os.environ if environment is None else environment
    digest = hashlib.sha256(step.encode())
    for path in source_files(step, root):
        digest.update(f"{path.relative_to(root)} {file_digest(path)}\n".encode())
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(name) or not Path(environment[name]).is_file():
            raise StoreError(f"{name} must name the corner's file")
    digest.update(f"header {netlist_digest(environment['SIGNOFF_HEADER'])}\n".encode())
    for name in sorted(environment):
        if name.startswith(SETTING_PREFIXES) and name not in NOT_SETTINGS:
            digest.update(f"{name}={environment[name]}\n".encode())
    return digest.hexdigest()[:24]


# DECKS AND CELLS A STEP RAN

def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def instance_cell(line):
    """Subcircuit named by an X line: its last word that is not a parameter."""
    words = [word for word in line.split("$")[0].split() if "=" not in word and not word.startswith("{")]
    if len(words) < 2:
        raise StoreError(f"cannot read the subcircuit of '{line}'")
    return words[-1].lower()


def subcircuits(netlist_text):
    """Text of each subcircuit of a cell netlist, by lower-case name."""
    cells = {}
    name = None
    for line in logical_lines(netlist_text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = []
        if name is not None:
            cells[name].append(line)
        if words[0].lower() == ".ends":
            name = None
    return {key: "\n".join(lines) for key, lines in cells.items()}


def include_path(name, folder, root):
    for base in (folder, root):
        candidate = (Path(base) / name).resolve()
        if candidate.is_file():
            return candidate
    raise StoreError(f"included file {name} is found neither in {folder} nor in the project")


def deck_dependencies(decks, header, netlist, root=ROOT):
    """Digests of what the decks ran: their templates and the project files that they include, and
    every subcircuit of the cell netlist that they instantiate, directly or inside another."""
    cells = subcircuits(Path(netlist).read_text())
    found = {}
    wanted = set()
    skipped = {str(Path(netlist).resolve()), str(Path(header).resolve())}
    for template, wrapped in decks:
        # A template written by the step itself follows from the figures, as the files it includes do
        if project_file(template, root):
            found[f"file {relative_name(template, root)}"] = file_digest(template)
        pending = [Path(wrapped)]
        while pending:
            current = pending.pop()
            control = False
            for line in logical_lines(current.read_text()):
                words = line.split()
                if words[0].lower() in (".control", ".endc"):
                    control = words[0].lower() == ".control"
                if control:
                    continue
                if words[0].lower() in (".include", ".inc") and len(words) > 1:
                    included = include_path(words[1].strip("'\""), current.parent, root)
                    if str(included) in skipped:
                        continue
                    skipped.add(str(included))
                    # Files written into the build tree follow from the figures, which are checked apart
                    if project_file(included, root):
                        found[f"file {relative_name(included, root)}"] = file_digest(included)
                    pending.append(included)
                elif words[0][0].lower() == "x":
                    wanted.add(instance_cell(line))
    # Subcircuits defined in the decks themselves are covered by the deck's own digest
    while wanted:
        name = wanted.pop()
        key = f"subckt {name}"
        if key in found or name not in cells:
            continue
        found[key] = hashlib.sha256(cells[name].encode()).hexdigest()
        for line in cells[name].splitlines()[1:]:
            if line.split()[0][0].lower() == "x":
                wanted.add(instance_cell(line))
    return found


def project_file(path, root):
    """Whether path is a source of the project: inside its root and outside its build tree, where
    the run folders lie (or outside the root altogether, as in a copy of the project)."""
    path = Path(path).resolve()
    return Path(root).resolve() in path.parents and (Path(root) / "build").resolve() not in path.parents


def relative_name(path, root):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(root.resolve()))
    except ValueError:
        raise StoreError(f"{path} lies outside the project") from None


def dependencies_hold(recorded, netlist, root=ROOT):
    cells = None
    for key, digest in recorded.items():
        kind, name = key.split(" ", 1)
        if kind == "file":
            path = root / name
            if not path.is_file() or file_digest(path) != digest:
                return False
        elif kind == "subckt":
            cells = subcircuits(Path(netlist).read_text()) if cells is None else cells
            if name not in cells or hashlib.sha256(cells[name].encode()).hexdigest() != digest:
                return False
        else:
            raise StoreError(f"unknown dependency {key}")
    return True


# FIGURES A STEP READS

class Reads(dict):
    """The figures handed to a step, recording each one that it reads or looks for, and what it adds."""

    def __init__(self, figures):
        super().__init__(figures)
        self.read = {}
        self.written = {}

    def _note(self, key):
        if key not in self.read and key not in self.written:
            self.read[key] = fingerprint(dict.__getitem__(self, key)) if dict.__contains__(self, key) else ABSENT

    def __getitem__(self, key):
        self._note(key)
        return super().__getitem__(key)

    def __contains__(self, key):
        self._note(key)
        return super().__contains__(key)

    def get(self, key, default=None):
        self._note(key)
        return super().get(key, default)

    def __setitem__(self, key, value):
        self.written[key] = value
        super().__setitem__(key, value)

    def __iter__(self):
        raise StoreError("a step may not walk the figures, because its reads are recorded one by one")

    def items(self):
        raise StoreError("a step may not walk the figures, because its reads are recorded one by one")


def matches(read, figures):
    for key, recorded in read.items():
        present = fingerprint(figures[key]) if key in figures else ABSENT
        if present != recorded:
            return False
    return True


# PATHS INTO THE RUN FOLDER

def to_stored(value, run_dir):
    if isinstance(value, str):
        try:
            return {"path": str(Path(value).resolve().relative_to(Path(run_dir).resolve()))}
        except ValueError:
            pass
    if hasattr(value, "dtype") and getattr(value, "shape", None) == ():
        value = value.item()
    return {"value": value}


def from_stored(entry, run_dir):
    if set(entry) == {"path"}:
        return str(Path(run_dir) / entry["path"])
    if set(entry) == {"value"}:
        return entry["value"]
    raise StoreError(f"unreadable stored figure {entry}")


# STORE

def run_step(name, function, run_dir, figures, store=STORE, environment=None, root=ROOT):
    """Result of function(run_dir, figures) and whether it was taken from the store.

    The step runs under a lock of its key, so that a second bench at the same corner waits for
    the first and takes its result rather than simulating the step again. An entry is taken
    only where every figure that the step read then has the same value now. A failed step
    stores nothing."""
    run_dir = Path(run_dir)
    environment = os.environ if environment is None else environment
    folder = Path(store) / f"{name}-{step_key(name, environment, root)}"
    netlist = environment["SIGNOFF_NETLIST"]
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        for meta_path in sorted(folder.glob("*/meta.json")):
            meta = json.loads(meta_path.read_text())
            if matches(meta["read"], figures) and dependencies_hold(meta["decks"], netlist, root):
                if run_dir.exists():
                    shutil.rmtree(run_dir)
                shutil.copytree(meta_path.parent / "run", run_dir, symlinks=True)
                for key, entry in meta["written"].items():
                    figures[key] = from_stored(entry, run_dir)
                return {key: from_stored(entry, run_dir) for key, entry in meta["result"].items()}, True

        reads = Reads(figures)
        simulate.take_decks_run()
        result = function(run_dir, reads)
        decks = deck_dependencies(simulate.take_decks_run(), environment["SIGNOFF_HEADER"], netlist, root)
        run_dir.mkdir(parents=True, exist_ok=True)
        for key, value in reads.written.items():
            figures[key] = value
        meta = {
            "read": reads.read,
            "decks": decks,
            "written": {key: to_stored(value, run_dir) for key, value in reads.written.items()},
            "result": {key: to_stored(value, run_dir) for key, value in result.items()},
        }
        entry = folder / str(len(list(folder.glob("*/meta.json"))))
        partial = entry.with_name(entry.name + ".partial")
        if partial.exists():
            shutil.rmtree(partial)
        shutil.copytree(run_dir, partial / "run", symlinks=True)
        # A figure that JSON cannot hold fails here rather than coming back as its text
        (partial / "meta.json").write_text(json.dumps(meta, indent=1))
        partial.rename(entry)
        return result, False
