import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_missing_layout_fails(tmp_path):
    result = subprocess.run([sys.executable, ROOT / "scripts" / "layout_png.py", tmp_path / "none.gds",
                             tmp_path / "out.png"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such layout" in result.stderr
    assert not (tmp_path / "out.png").exists()
