import importlib.util
import shutil
from pathlib import Path

import matplotlib.image

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet_plots.py"
CASE = Path(__file__).resolve().parent / "cases" / "plots_run"

specification = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
datasheet_plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet_plots)

# the step deck's marks, as ngspice echoes them into the run's log
STEP_MARKS = "Circuit: step\nmark before 5E-08\nmark settle 2E-07\nmark up_long 3E-07\nmark down_long 7E-07\n"


def small_run(folder, marks=STEP_MARKS):
    """The case's data files, with the step run's log written beside them."""
    run = folder / "run"
    shutil.copytree(CASE, run)
    (run / "spec" / "step" / "tt" / "run.log").write_text(marks)
    return run


def test_a_small_run_draws_its_pngs(tmp_path):
    assert datasheet_plots.main([str(small_run(tmp_path)), "--out", str(tmp_path), "--only", "step", "psrr"]) == 0
    for name in ("step.png", "psrr.png"):
        height, width, _ = matplotlib.image.imread(tmp_path / name).shape
        assert (width, height) == (600, 400)


def test_a_missing_data_file_fails_by_name_and_draws_nothing(tmp_path, capsys):
    assert datasheet_plots.main([str(CASE), "--out", str(tmp_path), "--only", "stability"]) == 1
    assert "loop_2m.data: no such waveform file" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_a_missing_mark_fails_by_name(tmp_path, capsys):
    run = small_run(tmp_path, STEP_MARKS.replace("mark settle 2E-07\n", ""))
    assert datasheet_plots.main([str(run), "--out", str(tmp_path), "--only", "step"]) == 1
    assert "echoed no mark settle" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_a_bench_without_runs_or_a_folder_without_spec_fails(tmp_path, capsys):
    assert datasheet_plots.main([str(CASE), "--out", str(tmp_path), "--only", "noise"]) == 1
    assert "no runs of the noise bench" in capsys.readouterr().err
    assert datasheet_plots.main([str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "not a sign-off run folder" in capsys.readouterr().err


def release_run(folder, post="the analog loop alone holds VOUT at 0.90000 V at the load\n"):
    """A release run at tt: VOUT falls from 1.0 V to 0.9 V while the code steps 28 to 0."""
    run = folder / "run" / "spec" / "release" / "tt_code_28"
    run.mkdir(parents=True)
    names = ["v(vout)", "v(flag_lo)", "v(flag_hi)"] + [f"v(count{bit})" for bit in range(7)]
    lines = [" ".join(["time", *names])]
    for step in range(301):
        time = step * 1e-8
        code = max(0, 28 - step // 10)
        bits = [1.2 * ((code >> bit) & 1) for bit in range(7)]
        lines.append(" ".join(f"{value:.6e}" for value in [time, 0.9 + 0.1 * code / 28, 0, 0, *bits]))
    (run / "release.data").write_text("\n".join(lines) + "\n")
    (run / "run.log").write_text("mark release 5E-07\nmark t_end 3E-06\n")
    (run / "post.log").write_text(post)
    return folder / "run"


def test_the_release_draws_its_png(tmp_path):
    assert datasheet_plots.main([str(release_run(tmp_path)), "--out", str(tmp_path), "--only", "release"]) == 0
    assert (tmp_path / "release.png").is_file()


def test_a_release_without_its_settled_vout_fails_by_name(tmp_path, capsys):
    run = release_run(tmp_path, post="dip_mv = 10\n")
    assert datasheet_plots.main([str(run), "--out", str(tmp_path), "--only", "release"]) == 1
    assert "no settled VOUT printed" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
