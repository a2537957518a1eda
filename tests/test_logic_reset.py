import subprocess
from pathlib import Path

SCRIPT = Path(__file__).parent / "logic" / "run_reset.sh"


def test_every_output_known_and_at_its_reset_value():
    result = subprocess.run([str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "reset_unknowns = 0" in result.stdout.splitlines()
