import pytest

from measure import work
from measure.work import WorkError, count, run_work


def ngspice_log(path, iterations=None, equations=None, title="thumbtrim trim: final"):
    lines = ["Note: Compatibility modes selected: hs a", f"Circuit: {title}", "Doing analysis at TEMP = 27"]
    if iterations is not None:
        lines.append(f"Total iterations = {iterations}")
        lines.append(f"Transient iterations = {iterations - 5}")
    if equations is not None:
        lines.append(f"Circuit Equations = {equations}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def test_run_work_is_iterations_times_equations(tmp_path):
    ngspice_log(tmp_path / "run.log", 1000, 2840)
    assert run_work(tmp_path / "run.log") == 2_840_000


def test_the_last_count_of_a_run_is_taken(tmp_path):
    log = tmp_path / "run.log"
    ngspice_log(log, 100, 10)
    log.write_text(log.read_text() + "Total iterations = 300\nCircuit Equations = 10\n")
    assert run_work(log) == 3000


def test_another_log_is_not_counted(tmp_path):
    (tmp_path / "post.log").write_text("gain_error_pct=0.0175\n")
    assert run_work(tmp_path / "post.log") is None


@pytest.mark.parametrize("iterations, equations", [(None, None), (1000, None), (None, 2840)])
def test_a_run_without_its_count_fails(tmp_path, iterations, equations):
    ngspice_log(tmp_path / "run.log", iterations, equations)
    with pytest.raises(WorkError):
        run_work(tmp_path / "run.log")


def test_count_groups_a_configuration_by_bench(tmp_path):
    config = tmp_path / "thumbtrim"
    ngspice_log(config / "spec" / "ac" / "typical" / "run.log", 10, 100)
    (config / "spec" / "ac" / "typical" / "post.log").write_text("bw_mhz=2.1\n")
    ngspice_log(config / "spec" / "trim" / "typical_sample_1" / "trim" / "final.log", 20, 100)
    ngspice_log(config / "spec" / "trim" / "typical_sample_2" / "trim" / "final.log", 30, 100)
    ngspice_log(config / "faults" / "cut" / "run" / "spec" / "ac" / "typical" / "run.log", 40, 100)
    ngspice_log(tmp_path / "gmid" / "typical" / "work" / "nfet.log", 5, 10)
    found = count([config, tmp_path / "gmid"])
    assert found == {"thumbtrim ac": (1, 1000), "thumbtrim trim": (2, 5000), "thumbtrim faults": (1, 4000),
                     "gmid": (1, 50)}


def test_a_bench_with_no_run_fails(tmp_path):
    (tmp_path / "thumbtrim" / "spec" / "ac" / "typical").mkdir(parents=True)
    (tmp_path / "thumbtrim" / "spec" / "ac" / "typical" / "post.log").write_text("bw_mhz=2.1\n")
    with pytest.raises(WorkError):
        count([tmp_path / "thumbtrim"])


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(WorkError):
        count([tmp_path / "nothing"])


def test_the_limit(tmp_path, capsys):
    ngspice_log(tmp_path / "gmid" / "run.log", 1000, 1_000_000)
    assert work.main([str(tmp_path / "gmid"), "--limit", "1.5"]) == 0
    assert "work: 1.00 against a limit of 1.5" in capsys.readouterr().out
    assert work.main([str(tmp_path / "gmid"), "--limit", "0.5"]) == 1
    ngspice_log(tmp_path / "gmid" / "other.log", 1000)
    assert work.main([str(tmp_path / "gmid")]) == 1


def test_faults_caught_by_lvs_alone_count_nothing(tmp_path):
    config = tmp_path / "ota"
    ngspice_log(config / "spec" / "ota_open" / "typical" / "run.log", 10, 100)
    (config / "faults" / "crossed_chopper_gate").mkdir(parents=True)
    (config / "faults" / "crossed_chopper_gate" / "run.log").write_text("FAIL  lvs  0 of 1 items passed\n")
    assert count([config]) == {"ota ota_open": (1, 1000), "ota faults": (0, 0)}
