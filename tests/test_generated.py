import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_pass_netlist_matches_its_generator(tmp_path):
    shutil.copy(os.path.join(ROOT, "cells", "make_pass.py"), tmp_path)
    subprocess.run([sys.executable, "make_pass.py"], cwd=tmp_path, check=True)
    with open(os.path.join(ROOT, "cells", "pass.spice")) as committed, open(tmp_path / "pass.spice") as generated:
        assert committed.read() == generated.read()
