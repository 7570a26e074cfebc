"""Every arc left out of a committed library stands on the pending list"""

import json
import re
from pathlib import Path

PENDING = Path("signoff/pending")
LIBRARIES = Path("lib")


class OmittedError(Exception):
    pass


def left_out(libraries=LIBRARIES):
    """{key: reason} of every arc that a committed library leaves out, from the grids written beside it."""
    found = {}
    paths = sorted(Path(libraries).glob("*/*.grids.json"))
    if not paths:
        raise OmittedError(f"no grids file under {libraries}/: make publish writes them beside the libraries")
    for path in paths:
        library = path.name.removesuffix(".grids.json")
        parts = re.fullmatch(r"lirem_(\w+?)__(\w+?)__(\w+)", library)
        if not parts:
            raise OmittedError(f"{path}: the name does not read as lirem_KIT__CORNER__CRITERION")
        for cell, arcs in json.loads(path.read_text()).items():
            for arc, record in arcs.items():
                if "left_out" in record:
                    found[f"left-out:{parts[2]}:{parts[1]}/{parts[3]}/{cell}/{arc}"] = record["left_out"]
    return found


def rows(text):
    return {line.split(None, 1)[0]: (line.split(None, 1) + [""])[1] for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("#")}


def check(libraries=LIBRARIES, pending=PENDING):
    """Fail unless each left-out arc has its row, whose reason carries the figure that left it out."""
    listed = rows(Path(pending).read_text()) if Path(pending).exists() else {}
    problems = []
    for key, reason in left_out(libraries).items():
        figures = re.findall(r"\d+\.\d+ ps", reason)
        if key not in listed:
            problems.append(f"{key} is left out ({reason}) and has no row in {pending}")
        elif figures and not all(figure in listed[key] for figure in figures):
            problems.append(f"{key}: its row must give the measured {', '.join(figures)}")
        else:
            print(f"left out and listed: {key}: {reason}")
    if problems:
        raise OmittedError("; ".join(problems))
    print(f"every left-out arc stands in {pending}")
