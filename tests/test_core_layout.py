import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "dogts_core.gds")


def test_drawn_core_meets_lub_and_wide_metal_rules():
    # make test draws the core first; a missing GDS fails here
    assert os.path.exists(GDS), f"{GDS} is missing: run make layout"
    result = subprocess.run([sys.executable, "-m", "dogts.layout_rules", GDS, "--cell", "dogts_core"],
                            cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=ROOT))
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}
    assert figures["lub_max_um"] <= 20.0
    assert figures["lub_kit_max_um"] <= 20.0
    for layer in (1, 2, 3):
        assert figures[f"m{layer}_wide_margin_um"] >= 0.0
