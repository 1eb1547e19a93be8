import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "crossings"))
from tables import PrintoutError, Run, block, main, write_block  # noqa: E402

CONFIG = "crossings/column_crossings.toml"


def printout(bench, corner, lines, status=1, started="2026-12-22 19:46"):
    return "\n".join([
        f"command: signoff sim -j 1 --out build/crossings/x/{bench}.{corner} {CONFIG} {bench} --corner {corner}",
        f"started: {started}",
        *lines,
        "finished: 2026-12-22 19:47",
        f"exit: {status}",
    ]) + "\n"


def conversion(code, corner):
    verdict = "met" if 397 <= code <= 403 else "missed"
    return printout("conversion", corner, [
        f"conversion {corner}: code={code}, step_mv=399.97, power_uw=37.928",
        f"row code400, {verdict} on the schematic: {code} LSB (at least 397, at most 403) at {corner}",
        "Not a sign-off. Schematic of row_driver; runs in build/x/spec",
    ], status=0 if verdict == "met" else 1)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# READING ONE PRINTOUT

def test_run_reads_figures_and_verdicts(tmp_path):
    run = Run(write(tmp_path, "a.log", conversion(407, "ff_hot_low")))
    assert (run.config, run.bench, run.corner, run.exit) == (CONFIG, "conversion", "ff_hot_low", 1)
    assert run.figures == {"code": "407", "step_mv": "399.97", "power_uw": "37.928"}
    assert run.rows == [("code400", "missed", "schematic",
                         "407 LSB (at least 397, at most 403) at ff_hot_low")]
    assert run.crash() is None


def test_a_command_that_failed_is_a_crash(tmp_path):
    text = printout("fullscale", "tt", [
        "fullscale tt: the command of bench fullscale exited with 1: error: no charge; see x/command.log",
    ])
    run = Run(write(tmp_path, "a.log", text))
    assert run.figures == {}
    assert "exited with 1" in run.crash()


def test_an_unmeasured_row_or_signoff_error_is_a_crash(tmp_path):
    unmeasured = printout("startup", "tt", [
        "startup tt: empty_settle_ns=213.3",
        "row second_stage_startup, not measured: 1 of 1 runs gave no value: at tt, ngspice: Error",
    ])
    assert "second_stage_startup" in Run(write(tmp_path, "a.log", unmeasured)).crash()
    error = printout("startup", "tt", ["SIGNOFF ERROR: there is no bench startup"], status=2)
    assert "exited with 2" in Run(write(tmp_path, "b.log", error)).crash()


def test_a_missing_or_garbled_printout_fails(tmp_path):
    with pytest.raises(PrintoutError):
        Run(tmp_path / "none.log")
    unfinished = "\n".join(conversion(400, "tt").splitlines()[:-2])
    with pytest.raises(PrintoutError):
        Run(write(tmp_path, "a.log", unfinished))
    with pytest.raises(PrintoutError):
        Run(write(tmp_path, "b.log", conversion(400, "tt").replace("exit: 0", "exit: zero")))
    with pytest.raises(PrintoutError):
        Run(write(tmp_path, "c.log", conversion(400, "tt").replace(" --corner tt", "")))
    with pytest.raises(PrintoutError):
        Run(write(tmp_path, "d.log", conversion(400, "tt").replace("met on", "passed on")))


def test_a_figure_that_is_not_a_number_is_no_figure(tmp_path):
    run = Run(write(tmp_path, "a.log", conversion(400, "tt").replace("code=400", "code=nan_x")))
    assert run.figures == {}
    assert run.crash()


# TABLES

def cells(line):
    return [cell.strip() for cell in line.strip().split("  ") if cell.strip()]


def test_tables_keep_each_corner_with_its_own_figures(tmp_path):
    first = Run(write(tmp_path, "a.log", conversion(407, "ff_hot_low")))
    second = Run(write(tmp_path, "b.log", conversion(401, "ss_hot_low")))
    for runs in ([first, second], [second, first]):
        lines = block(runs)
        figures = {cells(line)[0]: cells(line)[1] for line in lines if line.strip().startswith(("ff_", "ss_"))}
        assert figures == {"ff_hot_low": "407", "ss_hot_low": "401"}
        corners = cells([line for line in lines if line.strip().startswith("Row ")][0])[1:]
        verdicts = cells([line for line in lines if "``code400``" in line][0])[1:]
        assert dict(zip(corners, verdicts)) == {"ff_hot_low": "missed, 407 LSB", "ss_hot_low": "met, 401 LSB"}
        assert "Every verdict was judged on the schematic." in lines


def test_block_lists_a_crash_and_names_the_command(tmp_path):
    good = Run(write(tmp_path, "a.log", conversion(400, "tt")))
    bad = Run(write(tmp_path, "b.log", printout("conversion", "ss_cold", ["conversion ss_cold: timed out"])))
    text = "\n".join(block([good, bad]))
    assert "conversion at ss_cold (exit 1): timed out" in text
    assert f"{CONFIG} BENCH --corner CORNER" in text
    assert "2026-12-22 19:46" in text


# DOCUMENT BLOCKS

def test_write_block_replaces_only_its_own_block(tmp_path):
    document = write(tmp_path, "doc.rst", "Title\n\n.. begin a\n\nold a\n.. end a\n\n"
                                          ".. begin b\nold b\n.. end b\nclosing\n")
    write_block(document, "b", ["new b"])
    assert document.read_text() == ("Title\n\n.. begin a\n\nold a\n.. end a\n\n"
                                     ".. begin b\n\nnew b\n.. end b\nclosing\n")
    write_block(document, "c", ["new c"])
    assert document.read_text().endswith("closing\n\n.. begin c\n\nnew c\n.. end c\n")


def test_write_block_fails_on_a_broken_pair(tmp_path):
    document = write(tmp_path, "doc.rst", ".. begin a\ntext\n")
    with pytest.raises(PrintoutError):
        write_block(document, "a", ["new"])
    document.write_text("text\n.. end a\n")
    with pytest.raises(PrintoutError):
        write_block(document, "a", ["new"])


def test_main_writes_the_tables_and_fails_after_a_crash(tmp_path):
    document = write(tmp_path, "doc.rst", ".. begin x\n.. end x\n")
    good = write(tmp_path, "a.log", conversion(400, "tt"))
    bad = write(tmp_path, "b.log", printout("conversion", "ss_cold", ["conversion ss_cold: timed out"]))
    assert main(["--doc", str(document), "--block", "x", str(good)]) == 0
    assert main(["--doc", str(document), "--block", "x", str(good), str(bad)]) == 1
    assert "timed out" in document.read_text()
    assert main(["--doc", str(document), "--block", "x", str(tmp_path / "none.log")]) == 1
