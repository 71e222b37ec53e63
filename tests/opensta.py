import re
import subprocess


def reads_cleanly(lib, cells, folder):
    """OpenSTA reads the Liberty file with no warning or error and finds that many cells."""
    script = folder / "read.tcl"
    script.write_text(f'read_liberty {lib}\nputs "CELLS [llength [get_lib_cells */*]]"\n')
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                          text=True, timeout=60)
    said = done.stdout + done.stderr
    assert done.returncode == 0 and f"CELLS {cells}" in said, said
    assert not re.search(r"(?im)^\[?(warning|error)", said), said
