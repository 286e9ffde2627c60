"""Generated files equal what their generators write now."""
import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_code_reg_netlist_is_generated(tmp_path):
    out = tmp_path / "code_reg.spice"
    subprocess.run([sys.executable, os.path.join(ROOT, "spice", "gen", "code_reg.py"), str(out)], check=True)
    assert out.read_text() == open(os.path.join(ROOT, "spice", "code_reg.spice")).read(), \
        "spice/code_reg.spice differs from its generator's output: run `make netlists`"
