"""OpenSTA reads every library with no warning"""

import shutil
import subprocess
import tempfile
from pathlib import Path


class ReadingError(Exception):
    pass


def read(paths):
    """Read each Liberty file in its own OpenSTA session; any warning or error fails."""
    if not shutil.which("sta"):
        raise ReadingError("sta is not on PATH")
    if not paths:
        raise ReadingError("no Liberty file to read")
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ReadingError(f"{path}: no such file")
        with tempfile.TemporaryDirectory() as folder:
            script = Path(folder) / "read.tcl"
            script.write_text(f"read_liberty {{{path.resolve()}}}\nputs \"lirem read [llength [get_lib_cells */*]] cells\"\n")
            done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
        said = (done.stdout + done.stderr).splitlines()
        problems = [line for line in said if "Warning" in line or "Error" in line or "error" in line]
        counted = [line for line in said if line.startswith("lirem read ")]
        if done.returncode != 0 or problems or not counted:
            raise ReadingError(f"{path}: OpenSTA did not read it cleanly: {(problems or said or ['no output'])[0]}")
        cells = int(counted[0].split()[2])
        if cells == 0:
            raise ReadingError(f"{path}: OpenSTA found no cell in it")
        yield path, cells
