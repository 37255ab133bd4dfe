import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import netcase  # noqa: E402

SCRIPT = ROOT / "scripts" / "netcase.py"
CASES = ROOT / "tests" / "cases"


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def test_clash_found():
    r = run(CASES / "netcase_clash.spice")
    assert r.returncode == 1
    assert "'DUMP'" in r.stdout and "'dump'" in r.stdout


def test_clean_passes():
    r = run(CASES / "netcase_clean.spice")
    assert r.returncode == 0, r.stdout


def test_scopes_are_separate():
    text = ".subckt a X Y\nR1 X Y 1k\n.ends a\n.subckt b x y\nR1 x y 1k\n.ends b\n"
    assert netcase.collisions(text) == []


def test_deck_title_not_read():
    text = "vset bench with VSET\nV1 vset 0 1\n.end\n"
    assert netcase.collisions(text, deck=True) == []
    assert len(netcase.collisions("* x\nV1 vset 0 1\nR1 VSET 0 1k\n")) == 1


def test_missing_file_fails():
    r = run(CASES / "no_such_netlist.spice")
    assert r.returncode == 2


def test_no_file_fails():
    assert run().returncode == 2


def test_project_netlists_have_no_clash():
    files = sorted(ROOT.glob("spice/*.spice")) + sorted(ROOT.glob("benches/*.sp")) + \
        sorted(ROOT.glob("benches/inc/*.inc")) + [CASES / "loads.spice"]
    r = run(*files)
    assert r.returncode == 0, r.stdout
