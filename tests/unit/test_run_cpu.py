"""nazap.run reports the CPU seconds of its own process (os.wait4), and still times out."""
import sys

from nazap.run import run


def test_cpu_seconds_of_a_busy_process(tmp_path):
    done = run([sys.executable, "-c", "sum(range(3 * 10**7))"], tmp_path, tmp_path / "log", 60)
    assert done.returncode == 0 and done.cpu_s > 0.1
    idle = run(["sleep", "0.5"], tmp_path, tmp_path / "log2", 60)
    assert idle.returncode == 0 and idle.cpu_s < 0.1 and idle.elapsed_s >= 0.5


def test_timeout_still_kills(tmp_path):
    done = run(["sleep", "5"], tmp_path, tmp_path / "log", 0.3)
    assert done.timed_out and done.returncode == -9 and done.elapsed_s < 3
