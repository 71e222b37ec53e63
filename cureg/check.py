import os
import shutil
import subprocess
import sys

from .rules import ROOT

SIGNOFF = ["run", "signoff/cureg.toml"]
MISSING = 127  # the shell's status for a command that is not found


def status(code):
    """A child's exit status as this process can pass it on; a signal N gives 128 + N."""
    return 128 - code if code < 0 else code


def check(root=ROOT):
    """make in the repository root, then signoff run on it with the venv's bin first on PATH.
    Both write straight to this process's output. The status is make's where it fails, else
    signoff's."""
    inherited = [folder for folder in os.environ.get("PATH", "").split(os.pathsep) if folder]
    path = os.pathsep.join([str(root / ".venv" / "bin")] + inherited)
    make = shutil.which("make")
    signoff = shutil.which("signoff", path=path)
    for name, found in (("make", make), ("signoff", signoff)):
        if found is None:
            print(f"cureg check: no {name} command on PATH", file=sys.stderr)
            return MISSING

    built = subprocess.run([make], cwd=root)
    if built.returncode != 0:
        return status(built.returncode)
    judged = subprocess.run([signoff] + SIGNOFF, cwd=root, env=dict(os.environ, PATH=path))
    return status(judged.returncode)
