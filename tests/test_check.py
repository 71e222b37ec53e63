import json
import os
import subprocess
import sys

import pytest

from cureg import check
from cureg.rules import ROOT

# A fake tool records its call and writes the bytes of its own files.
FAKE = f"""#!{sys.executable}
import json, os, sys
from pathlib import Path

name = Path(sys.argv[0]).name
folder = Path(sys.argv[0]).parent.parent
with open(folder / "calls", "a") as calls:
    calls.write(json.dumps([name] + sys.argv[1:] + [os.getcwd(), os.environ["PATH"]]) + "\\n")
sys.stdout.buffer.write((folder / (name + ".out")).read_bytes())
sys.stdout.flush()
sys.stderr.buffer.write((folder / (name + ".err")).read_bytes())
sys.exit(int((folder / (name + ".status")).read_text()))
"""
OUT = {"make": b"make: Nothing to be done for 'all'.\r\n\xff\xfe no newline",
       "signoff": b"* not a figure\nSIGNOFF FAIL\n\x00\xc3("}
ERR = {"make": b"make warning\n", "signoff": b"\xe2\x82 signoff error, no newline"}


def tools(folder, statuses):
    """Fake tools in folder/bin, with their exit statuses."""
    bin = folder / "bin"
    bin.mkdir(exist_ok=True)
    for name, status in statuses.items():
        script = bin / name
        script.write_text(FAKE)
        script.chmod(0o755)
        (folder / f"{name}.out").write_bytes(OUT[name])
        (folder / f"{name}.err").write_bytes(ERR[name])
        (folder / f"{name}.status").write_text(str(status))
    return bin


def cureg_check(folder, bin):
    env = {"PATH": str(bin), "HOME": str(folder)}
    return subprocess.run([sys.executable, "-m", "cureg.cli", "check"], cwd=folder, env=env,
                          capture_output=True)


def calls(folder):
    path = folder / "calls"
    return [json.loads(line) for line in path.read_text().splitlines()] if path.exists() else []


def test_make_then_signoff_in_the_root(tmp_path):
    bin = tools(tmp_path, {"make": 0, "signoff": 0})
    result = cureg_check(tmp_path, bin)
    assert result.returncode == 0
    made, judged = calls(tmp_path)
    assert made == ["make", str(ROOT), str(bin)]
    assert judged[:4] == ["signoff", "run", "signoff/cureg.toml", str(ROOT)]
    assert judged[4].split(os.pathsep) == [str(ROOT / ".venv" / "bin"), str(bin)]


@pytest.mark.parametrize("status", [0, 1, 2])
def test_signoff_status_is_passed_on(tmp_path, status):
    result = cureg_check(tmp_path, tools(tmp_path, {"make": 0, "signoff": status}))
    assert result.returncode == status
    assert [call[0] for call in calls(tmp_path)] == ["make", "signoff"]


def test_output_is_passed_on_byte_for_byte(tmp_path):
    result = cureg_check(tmp_path, tools(tmp_path, {"make": 0, "signoff": 1}))
    assert result.stdout == OUT["make"] + OUT["signoff"]
    assert result.stderr == ERR["make"] + ERR["signoff"]


@pytest.mark.parametrize("status", [1, 2])
def test_failed_make_stops_before_signoff(tmp_path, status):
    result = cureg_check(tmp_path, tools(tmp_path, {"make": status, "signoff": 0}))
    assert result.returncode == status
    assert [call[0] for call in calls(tmp_path)] == ["make"]
    assert result.stdout == OUT["make"] and result.stderr == ERR["make"]


@pytest.mark.parametrize("present, missing", [({"signoff": 0}, "make"),
                                              ({"make": 0}, "signoff")])
def test_a_missing_tool_fails(tmp_path, present, missing):
    result = cureg_check(tmp_path, tools(tmp_path, present))
    assert result.returncode != 0
    assert result.stderr.decode() == f"cureg check: no {missing} command on PATH\n"
    assert result.stdout == b"" and calls(tmp_path) == []


def test_signoff_output_streams_before_it_exits(tmp_path):
    """signoff writes a line and waits for the test to have read it, which only a streamed
    line allows."""
    bin = tools(tmp_path, {"make": 0, "signoff": 0})
    (tmp_path / "make.out").write_bytes(b"")
    seen = tmp_path / "seen"
    (bin / "signoff").write_text(f"""#!{sys.executable}
import sys, time
from pathlib import Path

print("first", flush=True)
for _ in range(1000):
    if Path({str(seen)!r}).exists():
        print("second")
        sys.exit(0)
    time.sleep(0.01)
print("never read")
sys.exit(3)
""")
    env = {"PATH": str(bin), "HOME": str(tmp_path)}
    with subprocess.Popen([sys.executable, "-m", "cureg.cli", "check"], cwd=tmp_path, env=env,
                          stdout=subprocess.PIPE) as process:
        assert process.stdout.readline() == b"first\n"
        seen.touch()
        rest = process.stdout.read()
    assert process.returncode == 0 and rest == b"second\n"


@pytest.mark.parametrize("code, status", [(0, 0), (2, 2), (-9, 137), (-15, 143)])
def test_status_of_a_signal(code, status):
    assert check.status(code) == status
