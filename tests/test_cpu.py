# ---------------------------------------------------------------------------------------------
# test_cpu: the core-minute figure, printed and read back
# ---------------------------------------------------------------------------------------------
import io
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import cpu  # noqa: E402

RUN_A = "f_f600_mhz = 599.2\nwindow_ps = 2.5\ncpu_min = 1.250\n"
RUN_B = "failures = 0\ncpu_min = 0.375\n"


def test_known_total_of_two_runs():
    assert cpu.read(RUN_A) == pytest.approx(1.25)
    assert cpu.total({"a": RUN_A, "b": RUN_B}) == pytest.approx(1.625)
    # a total off by a factor of two or a dropped run fails this
    assert cpu.total({"b": RUN_B, "a": RUN_A}) != pytest.approx(2 * 1.625)


def test_missing_doubled_or_garbled_figure_fails():
    with pytest.raises(cpu.CpuError, match="no cpu_min"):
        cpu.total({"a": RUN_A, "b": "failures = 0\n"})
    with pytest.raises(cpu.CpuError, match="2 cpu_min"):
        cpu.read(RUN_A + "cpu_min = 1.0\n")
    with pytest.raises(cpu.CpuError, match="unparsed"):
        cpu.read("cpu_min: 1.0\n")
    with pytest.raises(cpu.CpuError, match="not a number"):
        cpu.read("cpu_min = 1.0s\n")
    with pytest.raises(cpu.CpuError, match="finite"):
        cpu.read("cpu_min = -0.5\n")
    with pytest.raises(cpu.CpuError, match="no runs"):
        cpu.total({})


def test_report_counts_a_waited_child():
    import subprocess
    before = cpu.core_minutes()
    subprocess.run([sys.executable, "-c", "x = 0\nfor i in range(10_000_000): x += i"], check=True)
    out = io.StringIO()
    after = cpu.report(out)
    assert after - before > 0.05 / 60         # the child's half second or so is in it
    assert cpu.read(out.getvalue()) == pytest.approx(after, abs=1e-3)


@pytest.mark.parametrize("script", ["model/lvlshift_bench.py", "model/counter_bench.py", "model/phases.py"])
def test_a_failed_run_still_prints_its_core_minutes(script):
    import os
    import subprocess
    root = Path(__file__).resolve().parent.parent
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    res = subprocess.run([sys.executable, str(root / script)], capture_output=True, text=True, env=env, cwd=root)
    assert res.returncode != 0                     # no signoff environment: the bench fails
    assert cpu.read(res.stdout) >= 0               # and its one cpu_min line is there
