import ast
import os

from cureg.char import char
from cureg.rules import ROOT


class Pool:
    made = []

    def __init__(self, max_workers):
        Pool.made.append(max_workers)

    def __enter__(self):
        return self

    def __exit__(self, *args):
        return False

    def map(self, function, jobs):
        return [([], 0.0) for _ in jobs]


def test_workers_follow_the_cpus_this_process_may_use(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    monkeypatch.setattr(char, "ProcessPoolExecutor", Pool)
    Pool.made.clear()
    char.run_all([{}, {}, {}])
    char.run_all([{}], workers=3)
    assert Pool.made == [2, 3]


def test_no_module_counts_the_machine_cores():
    found = []
    for path in sorted((ROOT / "cureg").rglob("*.py")):
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Attribute) and node.attr == "cpu_count":
                found.append(f"{path.relative_to(ROOT)}:{node.lineno}")
    assert found == []
