# ----------------------------------------------------------------------------
# models.py    Kit device models cut per corner
# ----------------------------------------------------------------------------

import hashlib
import os
import re
import threading
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from chops import kit

# Files of a section that are kept whole: the section's parameter files and the global models
WHOLE = re.compile(r"(^|/)(parameters_[\w]+|models_global)\.spice$")

NAME = re.compile(r"[A-Za-z_][\w.]*")
DEFINED = re.compile(r"([A-Za-z_]\w*)\s*=")


@dataclass
class Statement:
    file: str
    kind: str
    name: str = ""
    lines: list = field(default_factory=list)
    defines: tuple = ()


def _logical(lines):
    """Lines with comments cut and continuation lines joined, for reading names only."""
    joined = []
    for line in lines:
        text = line.split("$")[0].split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and joined:
            joined[-1] += " " + text.lstrip()[1:]
        else:
            joined.append(text.strip())
    return joined


def _include_path(line, base):
    match = re.match(r"\s*\.inc\w*\s+[\"']?([^\"'\s]+)", line, re.IGNORECASE)
    return (base / match.group(1)).resolve() if match else None


def _statements(path, files, seen=None):
    """Top-level statements of a model file and the files it includes, in order."""
    seen = seen if seen is not None else set()
    path = Path(path)
    if not path.is_file():
        raise kit.KitError(f"kit model file not found: {path}")
    if path in seen:
        return []
    seen.add(path)
    files.append(path)
    lines = path.read_text(errors="replace").splitlines()
    found, current, depth = [], None, 0
    for line in lines:
        head = line.strip().lower()
        if depth:
            current.lines.append(line)
            if head.startswith(".subckt"):
                depth += 1
            elif head.startswith(".ends"):
                depth -= 1
                if not depth:
                    current = None
            continue
        if head.startswith("+") and current is not None:
            current.lines.append(line)
            continue
        if not head or head.startswith("*"):
            if current is not None:
                current.lines.append(line)
            continue
        current = None
        if head.startswith(".include") or head.startswith(".inc "):
            found += _statements(_include_path(line, path.parent), files, seen)
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = Statement(str(path), "subckt", fields[1], [line])
            depth = 1
        elif keyword == ".model":
            current = Statement(str(path), "model", fields[1], [line])
        elif keyword == ".param":
            current = Statement(str(path), "param", "", [line])
        else:
            current = Statement(str(path), keyword, "", [line])
        found.append(current)
    for statement in found:
        if statement.kind == "param" and statement.file == str(path):
            statement.defines = tuple(DEFINED.findall(" ".join(_logical(statement.lines))))
        # Trailing comments belong to no statement
        while statement.lines and (not statement.lines[-1].strip() or statement.lines[-1].lstrip().startswith("*")) \
                and statement.kind != "subckt":
            statement.lines.pop()
    return found


def section(library, name):
    """The .param lines and include paths of one section of the kit's combined library."""
    library = Path(library)
    if not library.is_file():
        raise kit.KitError(f"kit model library not found: {library}")
    lines = library.read_text(errors="replace").splitlines()
    start = next((n for n, line in enumerate(lines) if line.split()[:2] == [".lib", name]), None)
    if start is None:
        raise kit.KitError(f"section {name} not found in {library}")
    end = next((n for n in range(start, len(lines)) if lines[n].split()[:2] == [".endl", name]), None)
    if end is None:
        raise kit.KitError(f"section {name} of {library} has no .endl")
    params, includes = [], []
    for line in lines[start + 1:end]:
        head = line.strip().lower()
        if head.startswith(".param") or (head.startswith("+") and params):
            params.append(line)
        elif head.startswith(".inc"):
            includes.append(_include_path(line, library.parent))
    return params, includes


def instances(lines):
    """Subcircuit and model names that instance lines name."""
    names = set()
    for text in _logical(lines):
        fields = text.split()
        letter = fields[0][0].lower()
        plain = [token for token in fields[1:] if "=" not in token]
        if letter == "x" and plain:
            names.add(plain[-1])
        elif letter == "m" and len(plain) >= 5:
            names.add(plain[4])
        elif letter == "d" and len(plain) >= 3:
            names.add(plain[2])
    return names


def cell_devices(netlist, cells):
    """Device names that the cells' subcircuits instantiate, through nested subcircuits of the netlist."""
    blocks, current = {}, None
    for line in Path(netlist).read_text(errors="replace").splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            current = fields[1]
            blocks[current] = []
        elif fields and fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            blocks[current].append(line)
    devices, pending, done = set(), [kit.full_name(cell) for cell in cells], set()
    while pending:
        name = pending.pop()
        if name in done:
            continue
        done.add(name)
        if name not in blocks:
            raise kit.KitError(f"cell {name} not found in {netlist}")
        for used in instances(blocks[name]):
            if used in blocks:
                pending.append(used)
            else:
                devices.add(used)
    return sorted(devices)


def cut(library, section_name, devices):
    """Text of the cut models file and the kit files it was read from."""
    params, includes = section(library, section_name)
    files, statements = [Path(library).resolve()], []
    for include in includes:
        statements += _statements(include, files)

    by_name = {}
    for statement in statements:
        if statement.kind in ("subckt", "model"):
            by_name.setdefault(statement.name.lower(), statement)
    parameters = {}
    for statement in statements:
        for name in statement.defines:
            parameters.setdefault(name.lower(), statement)

    whole = {id(s) for s in statements if WHOLE.search(s.file) and s.kind in ("param", ".option", ".options")}
    chosen, pending = set(), [device.lower() for device in devices]
    for device in devices:
        if device.lower() not in by_name:
            raise kit.KitError(f"device {device} is not in section {section_name} of {library}")
    names_seen = set()
    while pending:
        name = pending.pop()
        if name in names_seen:
            continue
        names_seen.add(name)
        statement = by_name.get(name) or parameters.get(name)
        if statement is None or id(statement) in chosen:
            continue
        chosen.add(id(statement))
        text = "\n".join(statement.lines)
        local = set()
        if statement.kind == "subckt":
            body = statement.lines[1:]
            local = {line.split()[1].lower() for line in body if line.split()[:1] in ([".model"], [".subckt"])}
            pending += sorted({name.lower() for name in instances(body)} - local)
        pending += sorted({name.lower() for name in NAME.findall(text.split("\n", 1)[-1])} - local)

    kept = [s for s in statements if id(s) in whole or id(s) in chosen]
    body = params + [""] + ["\n".join(s.lines) for s in kept]
    return "\n".join(body) + "\n", files


def _digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _recorded(path):
    recorded = {}
    with open(path) as handle:
        for line in handle:
            if not line.startswith("*"):
                break
            fields = line.split()
            if len(fields) == 4 and fields[1] == "kit":
                recorded[fields[2]] = fields[3]
    return recorded


def _fresh(path):
    if not path.is_file():
        return False
    recorded = _recorded(path)
    if not recorded:
        return False
    for name, digest in recorded.items():
        file = kit.pdk_root() / name
        if not file.is_file() or _digest(file) != digest:
            return False
    return True


def _kit_stamps(path):
    """Time and size of every kit file that a models file records, so that a kit file changed after
    a check is digested again."""
    stamps = []
    for name in _recorded(path):
        try:
            status = (kit.pdk_root() / name).stat()
            stamps.append((name, status.st_mtime_ns, status.st_size))
        except OSError:
            stamps.append((name, None, None))
    return tuple(stamps)


@lru_cache(maxsize=None)
def _checked(path, stamp, kit_stamps):
    return _fresh(Path(path))


def models_file(corner_name, cells, build="build", netlist=None):
    """Path of the corner's cut models file for the cells in use, made again when a kit file it was
    cut from has changed or the cells need other devices."""
    corner = kit.corner(corner_name)
    netlist = Path(netlist or kit.cell_netlist())
    devices = cell_devices(netlist, cells)
    key = hashlib.sha256(" ".join(devices).encode()).hexdigest()[:12]
    path = Path(build).resolve() / "models" / f"{corner.name}_{key}.spice"
    stamp = path.stat().st_mtime_ns if path.is_file() else None
    if stamp is not None and _checked(str(path), stamp, _kit_stamps(path)):
        return path

    library = kit.model_library()
    text, files = cut(library, corner.process, devices)
    root = kit.pdk_root().resolve()
    header = [f"* chops models  corner {corner.name}  section {corner.process} of the kit's combined library",
              "* generated by chops.spice.models from the kit's text, made again when a kit file changes",
              f"* devices {' '.join(devices)}"]
    header += [f"* kit {file.resolve().relative_to(root)} {_digest(file)}" for file in files]
    path.parent.mkdir(parents=True, exist_ok=True)
    # Cells characterise in threads of one process, and two cells of one device set make the same
    # file, so each thread writes a scratch file of its own
    scratch = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    scratch.write_text("\n".join(header) + "\n" + text)
    os.replace(scratch, path)
    return path
