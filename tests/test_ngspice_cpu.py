import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "ngspice_cpu.sh"


def test_cpu_of_the_calling_ngspice(tmp_path):
    deck = tmp_path / "cpu.sp"
    deck.write_text(f"""* cpu time of a short run
r1 a 0 1k
v1 a 0 sin(0 1 1meg)
.control
tran 1n 200u
shell sh {SCRIPT} ngspice_cpu.txt
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    ticks, rate = (tmp_path / "ngspice_cpu.txt").read_text().split()
    assert int(rate) > 0
    assert 0 < int(ticks) / int(rate) < 60


def test_without_ngspice_fails(tmp_path):
    done = subprocess.run(["sh", str(SCRIPT), str(tmp_path / "cpu.txt")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "cpu.txt").exists()
