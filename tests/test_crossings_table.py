import os
import shutil

import pytest

from sweeps import crossings_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
KEYS = [key for key, *_ in crossings_table.CROSSINGS]
PLACES = dict(zip(KEYS, ["ss_cold temp=105.0", "ff_hot temp=-40.0", "ff_hot vdd=1.62",
                         "ss_cold_fast_passives", "ff_hot_slow_passives"]))

CONFIG = """
[[bench]]
name = "alpha"
deck = "alpha.sp"

[[bench]]
name = "beta"
deck = "beta.sp"

[[spec]]
name = "gain"
figure = "alpha.gain_db"
min = 40
unit = "dB"

[[spec]]
name = "gain_typical"
figure = "alpha.gain_db"
min = 45
unit = "dB"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "swing"
figure = "beta.swing_v"
max = 1.5
unit = "V"
at = { vdd = 1.8 }

[[spec]]
name = "level"
figure = "beta.swing_v"
max = 1.6
unit = "V"
"""


def write_run(folder, bench, key, lines, exit=0, seconds=7):
    path = os.path.join(folder, f"{bench}.{key}.log")
    with open(path, "w") as handle:
        handle.write("\n".join(lines + [f"Not a sign-off. Schematic of {bench}; runs in build/x/spec"]) + "\n")
    with open(path + ".status", "w") as handle:
        handle.write(f"command = signoff sim sweeps/crossings.toml {bench} --corner {key}\n"
                     f"exit = {exit}\nseconds = {seconds}\ncommit = abc1234\ndate = 2026-12-25T08:00:00Z\n")
    return path


def alpha_lines(place, gain):
    verdict = "met" if gain >= 40 else "missed"
    typical = "met" if gain >= 45 else "missed"
    return [f"alpha {place}: gain_db={gain}, width_um=12.5",
            f"row gain, {verdict} on the schematic: {gain} dB (at least 40) at {place}",
            f"row gain_typical, {typical} on the schematic: {gain} dB (at least 45) at {place}"]


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    logs = tmp_path / "logs"
    root.mkdir()
    logs.mkdir()
    (root / "scratch.toml").write_text(CONFIG)
    gains = dict(zip(KEYS, [46.5, 47.5, 42.5, 48.5, 49.5]))
    for key in KEYS:
        gain = gains[key]
        write_run(logs, "alpha", key, alpha_lines(PLACES[key], gain), exit=0 if gain >= 45 else 1)
        place = PLACES[key]
        if key == "ff_hot_low_supply":
            # a crossing that sets the supply judges the row at its own supply
            write_run(logs, "beta", key, [f"beta {place}: swing_v=1.2",
                                          f"row swing, met on the schematic: 1.2 V (at most 1.5) at {place}",
                                          f"row level, met on the schematic: 1.2 V (at most 1.6) at {place}"])
            continue
        write_run(logs, "beta", key, [f"beta {place}: swing_v=1.1",
                                      f"beta {place} vdd=1.8: swing_v=1.3",
                                      f"row swing, met on the schematic: 1.3 V (at most 1.5) at {place} vdd=1.8",
                                      f"row level, met on the schematic: 1.1 V (at most 1.6) at {place}"])
    return str(root), str(logs)


def table_row(text, label):
    """Cells of the list-table row whose first cell is label."""
    lines = text.splitlines()
    start = lines.index(f"   * - {label}")
    cells = []
    for line in lines[start + 1:]:
        if not line.strip():
            continue
        if line.startswith("       "):
            cells[-1] += "\n" + line.strip()
            continue
        if not line.startswith("     -"):
            break
        cells.append(line[len("     -"):].strip())
    return cells


def test_figures_land_in_their_crossing(project):
    root, logs = project
    text = crossings_table.page(logs, "scratch.toml", root)
    cells = table_row(text, "gain_db")
    assert cells[1:] == ["46.5", "47.5", "**42.5** (missed gain_typical)", "48.5", "49.5"]
    assert cells[0] == "gain: at least 40 dB\ngain_typical: at least 45 dB, tt only"
    assert table_row(text, "width_um") == [""] + ["12.5"] * 5


def test_supply_variant_gets_its_own_row(project):
    root, logs = project
    text = crossings_table.page(logs, "scratch.toml", root)
    judged_here = table_row(text, "swing_v")
    assert judged_here == ["swing: at most 1.5 V, at vdd=1.8\nlevel: at most 1.6 V",
                           "1.1 (level only)", "1.1 (level only)", "1.2", "1.1 (level only)", "1.1 (level only)"]
    variant = table_row(text, "swing_v (vdd=1.8)")
    assert variant == ["swing: at most 1.5 V, at vdd=1.8", "1.3", "1.3", "", "1.3", "1.3"]


def test_void_run_is_shown(project):
    root, logs = project
    write_run(logs, "beta", "ff_cold", ["beta ff_hot temp=-40.0: the measure top failed; see run.log"], exit=1)
    text = crossings_table.page(logs, "scratch.toml", root)
    assert table_row(text, "run")[1:] == ["", "void", "", "", ""]
    assert "At the fast, cold crossing (ff_hot temp=-40.0) the run was void: the measure top failed" in text


def test_unmeasured_row_of_a_void_run_is_read(project):
    root, logs = project
    place = "ff_hot temp=-40.0"
    write_run(logs, "beta", "ff_cold", [f"beta {place}: the post of bench beta exited with 1: two edges",
                                         f"row level, not measured: 1 of 1 runs gave no value: at {place}, two edges"],
              exit=1)
    text = crossings_table.page(logs, "scratch.toml", root)
    assert table_row(text, "run")[1:] == ["", "void", "", "", ""]
    assert f"At the fast, cold crossing ({place}) the run was void: the post of bench beta exited with 1" in text


def test_unmeasured_row_without_a_void_run_fails(project):
    root, logs = project
    place = "ff_hot temp=-40.0"
    write_run(logs, "beta", "ff_cold", [f"beta {place}: swing_v=1.1",
                                         f"row level, not measured: 1 of 1 runs gave no value: at {place}"],
              exit=1)
    with pytest.raises(crossings_table.TableError, match="not measured"):
        crossings_table.page(logs, "scratch.toml", root)


def test_chosen_benches_name_the_rest(project):
    root, logs = project
    for key in KEYS:
        os.remove(os.path.join(logs, f"beta.{key}.log"))
    text = crossings_table.page(logs, "scratch.toml", root, ["alpha"])
    assert "The benches beta of the configuration were not run at the crossings." in text
    with pytest.raises(crossings_table.TableError):
        crossings_table.page(logs, "scratch.toml", root)


def test_unknown_chosen_bench_fails(project):
    root, logs = project
    with pytest.raises(crossings_table.TableError, match="gamma"):
        crossings_table.page(logs, "scratch.toml", root, ["alpha", "gamma"])


def test_run_time_and_command(project):
    root, logs = project
    write_run(logs, "alpha", "ss_hot", alpha_lines(PLACES["ss_hot"], 46.5), seconds=183)
    text = crossings_table.page(logs, "scratch.toml", root)
    assert table_row(text, "run time (s)")[1:3] == ["183", "7"]
    assert "``signoff sim sweeps/crossings.toml BENCH --corner ss_hot``" in text
    assert "generated by" in text


def test_missing_log_fails(project):
    root, logs = project
    os.remove(os.path.join(logs, "beta.ff_hot_low_supply.log"))
    with pytest.raises(crossings_table.TableError, match="no such log"):
        crossings_table.page(logs, "scratch.toml", root)


def test_missing_status_fails(project):
    root, logs = project
    os.remove(os.path.join(logs, "alpha.ss_hot.log.status"))
    with pytest.raises(crossings_table.TableError, match="no such status"):
        crossings_table.page(logs, "scratch.toml", root)


def test_garbled_log_fails(project):
    root, logs = project
    shutil.copy(os.path.join(CASES, "crossings_garbled.log"), os.path.join(logs, "alpha.ss_hot.log"))
    with pytest.raises(crossings_table.TableError, match="mixes figures and text"):
        crossings_table.page(logs, "scratch.toml", root)


def test_unfinished_log_fails(project):
    root, logs = project
    with open(os.path.join(logs, "alpha.ss_hot.log"), "w") as handle:
        handle.write("alpha ss_cold temp=105.0: gain_db=46.5, width_um=12.5\n")
    with pytest.raises(crossings_table.TableError, match="did not finish"):
        crossings_table.page(logs, "scratch.toml", root)


@pytest.mark.parametrize("gain, exit, message", [(46.5, 1, "neither a missed row"), (42.5, 0, "exit 0 with a missed")])
def test_exit_must_agree_with_rows(project, gain, exit, message):
    root, logs = project
    write_run(logs, "alpha", "ss_hot", alpha_lines(PLACES["ss_hot"], gain), exit=exit)
    with pytest.raises(crossings_table.TableError, match=message):
        crossings_table.page(logs, "scratch.toml", root)


def test_main_writes_page(project, tmp_path, monkeypatch):
    root, logs = project
    output = tmp_path / "crossings.rst"
    monkeypatch.chdir(root)
    assert crossings_table.main([logs, str(output), "scratch.toml"]) == 0
    assert output.read_text().startswith("Corner crossings\n")
    os.remove(os.path.join(logs, "alpha.ff_cold.log"))
    assert crossings_table.main([logs, str(output), "scratch.toml"]) == 1


def test_unjudged_value_in_parentheses(project):
    root, logs = project
    place = PLACES["ss_hot"]
    write_run(logs, "beta", "ss_hot", [f"beta {place}: swing_v=1.1", f"beta {place} vdd=1.8: swing_v=1.3",
                                       f"row swing, met on the schematic: 1.3 V (at most 1.5) at {place} vdd=1.8"])
    text = crossings_table.page(logs, "scratch.toml", root)
    assert table_row(text, "swing_v")[1:3] == ["(1.1)", "1.1 (level only)"]


def cut_short(project, tmp_path, posted, more=2):
    """A beta run at ff_cold whose line signoff cut short, with its post log under --out."""
    root, logs = project
    out = tmp_path / "out"
    place = PLACES["ff_cold"]
    folder = out / "spec" / "beta" / place.replace(" ", "_").replace("=", "_")
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in posted.items()))
    path = write_run(logs, "beta", "ff_cold", [f"beta {place}: swing_v=1.1 and {more} more",
                                               f"row level, met on the schematic: 1.1 V (at most 1.6) at {place}"])
    with open(path + ".status") as handle:
        status = handle.read()
    with open(path + ".status", "w") as handle:
        handle.write(status.replace("--corner ff_cold", f"--corner ff_cold --out {out}"))
    return root, logs


def test_cut_short_line_read_from_post_log(project, tmp_path):
    root, logs = cut_short(project, tmp_path, {"swing_v": "1.1", "droop_mv": "7.5", "edge_ns": "0.25"})
    run = crossings_table.read_run(os.path.join(logs, "beta.ff_cold.log"), "beta")
    assert run.results[PLACES["ff_cold"]] == {"swing_v": "1.1", "droop_mv": "7.5", "edge_ns": "0.25"}


@pytest.mark.parametrize("posted, message", [
    ({"swing_v": "1.1", "droop_mv": "7.5"}, "and 2 more"),
    ({"swing_v": "2.2", "droop_mv": "7.5", "edge_ns": "0.25"}, "not in the post log"),
])
def test_cut_short_line_must_agree_with_post_log(project, tmp_path, posted, message):
    root, logs = cut_short(project, tmp_path, posted)
    with pytest.raises(crossings_table.TableError, match=message):
        crossings_table.read_run(os.path.join(logs, "beta.ff_cold.log"), "beta")


def test_cut_short_line_without_post_log_fails(project, tmp_path):
    root, logs = cut_short(project, tmp_path, {"swing_v": "1.1"})
    shutil.rmtree(tmp_path / "out")
    with pytest.raises(crossings_table.TableError, match="does not exist"):
        crossings_table.read_run(os.path.join(logs, "beta.ff_cold.log"), "beta")


@pytest.mark.parametrize("stretch, fails", [(True, False), (False, True)])
def test_missed_stretch_row_allows_exit_0(project, stretch, fails):
    root, logs = project
    with open(os.path.join(root, "scratch.toml"), "a") as handle:
        handle.write('\n[[spec]]\nname = "gain_goal"\nfigure = "alpha.gain_db"\nmin = 48\nunit = "dB"\n'
                     + ("stretch = true\n" if stretch else ""))
    place = PLACES["ff_cold"]
    write_run(logs, "alpha", "ff_cold", alpha_lines(place, 47.5)
              + [f"row gain_goal, missed on the schematic: 47.5 dB (at least 48) at {place}"], exit=0)
    if fails:
        with pytest.raises(crossings_table.TableError, match="exit 0"):
            crossings_table.page(logs, "scratch.toml", root)
    else:
        assert "gain_goal" in crossings_table.page(logs, "scratch.toml", root)


BURST_PLACE = "ss_cold hyst1=1.0 temp=105.0 vref_offset=7.47m"


def write_burst(folder, figures="pump_high_max_ns=91.6, pulses_max=5, ready_ok=1",
                command="signoff sim signoff/leira.toml converter --corner ss_cold --at temp=105 "
                        "--at hyst1=1 --at vref_offset=7.47m", rows=()):
    path = os.path.join(folder, "burst.log")
    with open(path, "w") as handle:
        handle.write(f"converter {BURST_PLACE}: {figures}\n"
                     f"converter {BURST_PLACE} vdd=1.8: pump_high_max_ns=60.0, pulses_max=3, ready_ok=1\n"
                     + "".join(f"{row}\n" for row in rows)
                     + "Not a sign-off. Schematic of powerdown; runs in build/x/spec\n")
    with open(path + ".status", "w") as handle:
        handle.write(f"command = {command}\nexit = 0\nseconds = 300\ncommit = abc1234\n"
                     "date = 2026-12-25T08:00:00Z\n")
    return path


def test_burst_margin_known_answer(tmp_path):
    text = "\n".join(crossings_table.burst_section(write_burst(str(tmp_path))))
    assert "91.6 ns (4.58 periods)" in text
    assert "68.4 ns (3.42 periods)" in text
    assert "VREF raised by 7.47 mV" in text
    assert "     - 5\n" in text
    assert "stayed high" in text and "did not" not in text


def test_burst_margin_ready_dropped(tmp_path):
    path = write_burst(str(tmp_path), figures="pump_high_max_ns=170.0, pulses_max=9, ready_ok=0")
    text = "\n".join(crossings_table.burst_section(path))
    assert "-10.0 ns (-0.50 periods)" in text
    assert "did not stay high" in text


def test_burst_margin_missing_figure_fails(tmp_path):
    path = write_burst(str(tmp_path), figures="pulses_max=5, ready_ok=1")
    with pytest.raises(crossings_table.TableError, match="pump_high_max_ns"):
        crossings_table.burst_section(path)


def test_burst_margin_without_offset_fails(tmp_path):
    path = write_burst(str(tmp_path), command="signoff sim signoff/leira.toml converter --corner ss_cold")
    with pytest.raises(crossings_table.TableError, match="vref_offset"):
        crossings_table.burst_section(path)


def test_burst_margin_garbled_fails(tmp_path):
    path = write_burst(str(tmp_path), figures="pump_high_max_ns=9x1.6, pulses_max=5")
    with pytest.raises(crossings_table.TableError):
        crossings_table.burst_section(path)


def test_burst_margin_missing_log_fails(tmp_path):
    with pytest.raises(crossings_table.TableError, match="no such log"):
        crossings_table.burst_section(os.path.join(str(tmp_path), "burst.log"))


def test_main_appends_burst_section(project, tmp_path, monkeypatch):
    root, logs = project
    monkeypatch.chdir(root)
    output = os.path.join(str(tmp_path), "page.rst")
    burst = write_burst(str(tmp_path))
    assert crossings_table.main([logs, output, "scratch.toml", "--benches", "alpha", "--burst", burst]) == 0
    text = open(output).read()
    assert text.index("alpha\n-----") < text.index("READY's drop margin")


STRETCH_ROW = f"row ripple_stretch, missed on the schematic: 61.9 mV (at most 50) at {BURST_PLACE} vdd=1.8"
STRETCH_CONFIG = """
[[spec]]
name = "ripple_stretch"
figure = "converter.ripple_mv"
max = 50
stretch = true
"""


@pytest.mark.parametrize("stretch, code", [(True, 0), (False, 1)])
def test_update_burst_takes_stretch_rows_from_the_configuration(tmp_path, monkeypatch, stretch, code):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "leira.toml").write_text(STRETCH_CONFIG if stretch else STRETCH_CONFIG.replace("stretch = true\n", ""))
    (tmp_path / "crossings.rst").write_text("Corner crossings\n================\n")
    burst = write_burst(str(tmp_path), rows=[STRETCH_ROW])
    assert crossings_table.main(["--update-burst", "crossings.rst", burst, "leira.toml"]) == code
    assert ("READY's drop margin" in (tmp_path / "crossings.rst").read_text()) == stretch


def test_update_burst_replaces_only_its_section(tmp_path):
    page = os.path.join(str(tmp_path), "crossings.rst")
    with open(page, "w") as handle:
        handle.write("Corner crossings\n================\n\nalpha\n-----\n\ntable\n\n"
                     "READY's drop margin\n-------------------\n\nold text\n")
    burst = write_burst(str(tmp_path))
    assert crossings_table.main(["--update-burst", page, burst]) == 0
    text = open(page).read()
    assert "old text" not in text and "alpha\n-----\n\ntable\n" in text
    assert text.count("READY's drop margin") == 1 and "68.4 ns" in text
    assert crossings_table.main(["--update-burst", page, burst]) == 0
    assert open(page).read() == text


def test_update_burst_appends_when_absent(tmp_path):
    page = os.path.join(str(tmp_path), "crossings.rst")
    with open(page, "w") as handle:
        handle.write("Corner crossings\n================\n\nalpha\n")
    assert crossings_table.main(["--update-burst", page, write_burst(str(tmp_path))]) == 0
    assert open(page).read().index("alpha") < open(page).read().index("READY's drop margin")


def test_update_burst_refuses_other_pages_and_missing_files(tmp_path):
    page = os.path.join(str(tmp_path), "other.rst")
    with open(page, "w") as handle:
        handle.write("Datasheet\n=========\n")
    burst = write_burst(str(tmp_path))
    assert crossings_table.main(["--update-burst", page, burst]) == 1
    assert open(page).read() == "Datasheet\n=========\n"
    assert crossings_table.main(["--update-burst", os.path.join(str(tmp_path), "none.rst"), burst]) == 1
    assert crossings_table.main(["--update-burst", page]) == 2
