"""Decks that one CI run has already simulated, found again by what they hold.

Several benches run the same deck: the duty bench tunes each mismatch sample's ring for
800 MHz with the decks that the spur bench ran on the same sample, the heated bench measures
the ss_hot blocks as the model bench does, and the lock bench reads the detector's pulse limit
as the model bench does. When DECK_REUSE_DIR names a folder, run_deck keeps each deck's log
and outputs there under a key, and a later deck with the same key takes them in place of a
run. Only CI sets it, to a new folder for each run, so a bench run by hand simulates every
deck.

The key is a SHA-256 over what ngspice reads:
- its start-up files (.spiceinit in $SPICE_USERINIT_DIR, which signoff writes, in $HOME and in
  the run folder), with the project's own folder replaced by a placeholder, so that a fault
  copy of the project, whose start-up file names the copy, reads the same;
- the deck's statements after its title line, with its own output names and its folder
  replaced by placeholders, since a copy in another folder simulates the same;
- the bytes of every file that it includes from the kit ($PDK_ROOT, /opt or /usr), read once
  a process, which is enough while the folder lives for one CI run;
- of the other files that it includes (the run folder's header and cell netlists, the
  project's hand-written netlists), every statement outside a subcircuit and every
  subcircuit that the deck reaches through its instances. A cell that the deck does not
  place can then differ, as in two benches with different cell lists or in a fault copy
  whose planted bug lies in a cell that the deck does not hold.

A deck that includes a file that does not exist, or names one by a relative path (which
ngspice could find through its source path), gets no key and runs.
"""

import hashlib
import os
import shutil
import threading
import uuid
from pathlib import Path

from benchlib.bench import ROOT

ENVIRONMENT = "DECK_REUSE_DIR"
KIT_PLACES = ("/opt", "/usr")
INCLUDES = (".include", ".inc", ".lib")

_lock = threading.Lock()
_digests = {}
_parsed = {}


def folder():
    """The reuse folder of this run, or None."""
    value = os.environ.get(ENVIRONMENT, "").strip()
    return Path(value) if value else None


def statements(text_lines):
    """Statements of netlist lines: continuations joined, comments and blank lines left out."""
    joined = []
    for raw in text_lines:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] = f"{joined[-1]} {line[1:].strip()}"
        else:
            joined.append(line)
    return [" ".join(statement.split()) for statement in joined]


def include_path(statement):
    """The file that an include statement names, or None for another statement; a relative
    path raises FileNotFoundError."""
    words = statement.split()
    if len(words) < 2 or words[0].lower() not in INCLUDES:
        return None
    path = Path(words[1].strip("\"'"))
    if not path.is_absolute():
        raise FileNotFoundError(f"relative include {path}")
    return path


def start_up(work):
    """Text of the start-up files that ngspice reads for a run in work, the project's folder
    replaced by a placeholder."""
    places = [os.environ.get("SPICE_USERINIT_DIR"), os.environ.get("HOME"), str(work)]
    parts = []
    for place in places:
        path = Path(place) / ".spiceinit" if place else None
        text = path.read_text(errors="replace") if path and path.is_file() else ""
        parts.append(text.replace(str(ROOT), "@root@"))
    return "\n@@\n".join(parts)


def kit_file(path):
    roots = [os.environ.get("PDK_ROOT", "/opt/pdk"), *KIT_PLACES]
    resolved = str(Path(path).resolve())
    return any(resolved == root or resolved.startswith(root.rstrip("/") + "/") for root in roots if root)


def _file_key(path):
    stat = Path(path).stat()
    return str(Path(path).resolve()), stat.st_mtime_ns, stat.st_size


def kit_digest(path):
    """SHA-256 of a kit file's bytes, read once a process."""
    key = _file_key(path)
    with _lock:
        if key in _digests:
            return _digests[key]
    digest = hashlib.sha256(Path(path).read_bytes()).hexdigest()
    with _lock:
        _digests[key] = digest
    return digest


def split_subcircuits(items):
    """(statements outside any subcircuit, {lower-case name: [definitions]})."""
    outside, definitions, stack = [], {}, []
    for statement in items:
        word = statement.split()[0].lower()
        if word == ".subckt":
            words = statement.split()
            if len(words) < 2:
                raise ValueError(f"a .subckt without a name: {statement}")
            stack.append((words[1].lower(), [statement]))
            continue
        if stack:
            stack[-1][1].append(statement)
            if word == ".ends":
                name, body = stack.pop()
                if stack:
                    stack[-1][1].extend(body)
                definitions.setdefault(name, []).append(tuple(body))
            continue
        outside.append(statement)
    if stack:
        raise ValueError(f"subcircuit {stack[-1][0]} has no .ends")
    return outside, definitions


def parsed_file(path):
    """A project or run file's statements outside subcircuits and its subcircuits, read once
    for each version of the file."""
    key = _file_key(path)
    with _lock:
        if key in _parsed:
            return _parsed[key]
    found = split_subcircuits(statements(Path(path).read_text(errors="replace").splitlines()))
    with _lock:
        _parsed[key] = found
    return found


def instance_words(statement):
    """Every word of an instance statement that could name its subcircuit, lower case.

    Parameters hold '=', and any other word is kept, so that a word mistaken for a node
    only widens the set of subcircuits in the key.
    """
    words = statement.split()
    if not words or words[0][0].lower() != "x":
        return set()
    return {word.lower() for word in words[1:] if "=" not in word}


def deck_key(lines, work, outputs):
    """Key of a deck run in folder work with the named outputs, or None."""
    work = str(Path(work))
    names = {output: f"@output{index}@" for index, output in enumerate(outputs)}
    digest = hashlib.sha256()
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        return None
    digest.update(repr(("ngspice",) + _file_key(ngspice)).encode())
    digest.update(("I " + start_up(work) + "\n").encode())

    pool, top, seen = {}, [], set()

    def take(items):
        for statement in items:
            path = include_path(statement)
            if path is None:
                text = " ".join(names.get(word, word) for word in statement.split())
                digest.update(("S " + text.replace(work, "@work@") + "\n").encode())
                top.append(statement)
                continue
            if not path.is_file():
                raise FileNotFoundError(path)
            extra = " ".join(statement.split()[2:])
            if kit_file(path):
                digest.update(f"K {kit_digest(path)} {extra}\n".encode())
                continue
            resolved = path.resolve()
            digest.update(f"F {extra}\n".encode())
            if resolved in seen:
                continue
            seen.add(resolved)
            outside, definitions = parsed_file(resolved)
            for name, bodies in definitions.items():
                pool.setdefault(name, []).extend(bodies)
            take(outside)

    try:
        take(statements(lines[1:]))
    except (FileNotFoundError, ValueError):
        return None

    # The subcircuits that the deck reaches, each with every distinct definition of its name
    # (a cell netlist repeats the kit cells that it holds, and copies of one text run alike)
    reached, waiting = set(), [word for statement in top for word in instance_words(statement)]
    while waiting:
        name = waiting.pop()
        if name in reached or name not in pool:
            continue
        reached.add(name)
        for body in pool[name]:
            for statement in body:
                waiting.extend(instance_words(statement))
    for name in sorted(reached):
        for body in sorted(set(pool[name])):
            digest.update(("D " + "\n".join(body) + "\n").encode())
    return digest.hexdigest()


def fetch(key, work, outputs):
    """The stored log text of key, with its outputs copied into work under their names, or None."""
    base = folder()
    if base is None or key is None:
        return None
    entry = base / key
    stored = [entry / f"output{index}" for index in range(len(outputs))]
    log = entry / "log"
    if not log.is_file() or not all(path.is_file() for path in stored):
        return None
    for path, output in zip(stored, outputs):
        shutil.copyfile(path, Path(work) / output)
    return log.read_text(errors="replace")


def store(key, work, outputs, text, deck):
    """Keep a deck's log and outputs under key; a key that another run stored first stays."""
    base = folder()
    if base is None or key is None:
        return
    entry = base / key
    if entry.exists():
        return
    base.mkdir(parents=True, exist_ok=True)
    temporary = base / f".{key}.{uuid.uuid4().hex}"
    temporary.mkdir()
    for index, output in enumerate(outputs):
        shutil.copyfile(Path(work) / output, temporary / f"output{index}")
    (temporary / "source").write_text(f"{deck}\n")
    (temporary / "log").write_text(text)
    try:
        temporary.rename(entry)
    except OSError:
        shutil.rmtree(temporary, ignore_errors=True)
