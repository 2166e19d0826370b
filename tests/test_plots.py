import pytest

from scripts import plots

LOG = """trim_code = 4
cpu_seconds = 461.3
settle_vout_mv = -0.550195
vout_v = 1.20072
fsw_mhz = 3.92367
efficiency_pct = 92.4871
"""


def write_run(out, bench, text, corner="tt"):
    folder = out / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return folder


def sweep_log(efficiency):
    return f"vout_v = 1.2\nfsw_mhz = 3.9\ncpu_seconds = 500\nefficiency_pct = {efficiency}\n"


# figures of one log

def test_figures_read_back_exactly(tmp_path):
    log = write_run(tmp_path, "efficiency_100ma", LOG) / "command.log"
    found = plots.read_figures(log, plots.EFFICIENCY_FIGURES)
    assert found == {"efficiency_pct": 92.4871, "vout_v": 1.20072, "fsw_mhz": 3.92367, "cpu_seconds": 461.3}


def test_missing_figure_fails(tmp_path):
    text = LOG.replace("efficiency_pct = 92.4871\n", "") + "error: not settled before 5.5 us\n"
    log = write_run(tmp_path, "efficiency_100ma", text) / "command.log"
    with pytest.raises(plots.PlotError, match="printed no efficiency_pct.*not settled"):
        plots.read_figures(log, plots.EFFICIENCY_FIGURES)


@pytest.mark.parametrize("garbled", ["92.48.71", "92,4871", "nan", ""])
def test_garbled_figure_fails(tmp_path, garbled):
    log = write_run(tmp_path, "efficiency_100ma", LOG.replace("92.4871", garbled)) / "command.log"
    with pytest.raises(plots.PlotError, match="efficiency_pct"):
        plots.read_figures(log, plots.EFFICIENCY_FIGURES)


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, "efficiency_10ma", sweep_log(80))
    benches = [("efficiency_10ma", 0.01), ("efficiency_25ma", 0.025)]
    with pytest.raises(plots.PlotError, match="no run of efficiency_25ma"):
        plots.efficiency_points(tmp_path, benches)


# efficiency sweep

@pytest.mark.parametrize("order", [1, -1])
def test_points_sorted_by_load(tmp_path, order):
    sweep = {"efficiency_10ma": (0.010, 81.5), "efficiency_125ma": (0.125, 90.25), "efficiency_40ma": (0.040, 91.75)}
    for bench, (_, efficiency) in sweep.items():
        write_run(tmp_path, bench, sweep_log(efficiency))
    benches = sorted(((bench, load) for bench, (load, _) in sweep.items()), key=lambda item: order * item[1])
    points = plots.efficiency_points(tmp_path, benches)
    assert [load for load, _ in points] == pytest.approx([10, 40, 125])
    assert [figures["efficiency_pct"] for _, figures in points] == [81.5, 91.75, 90.25]


@pytest.mark.parametrize("loads", [["0.125", "0.010"], ["0.010", "0.125"]])
def test_loads_come_from_the_commands(tmp_path, loads):
    entries = [f'[[bench]]\nname = "efficiency_{float(load) * 1e3:g}ma"\n'
               f'command = "python3 scripts/converter.py convert --load {load}"\n' for load in loads]
    config = tmp_path / "extra.toml"
    config.write_text('[[bench]]\nname = "release"\ncommand = "python3 scripts/converter.py release"\n\n'
                      + "\n".join(entries))
    benches = plots.efficiency_benches(config)
    assert sorted(benches) == [("efficiency_10ma", 0.010), ("efficiency_125ma", 0.125)]


def test_model_table_read_by_name(tmp_path):
    path = tmp_path / "bode.txt"
    path.write_text("# frequency_hz 10ma_db 10ma_deg\n10 40 -90\n100 20 -95\n")
    table = plots.read_table(path, ["frequency_hz", "10ma_deg"])
    assert list(table["frequency_hz"]) == [10, 100] and list(table["10ma_deg"]) == [-90, -95]


@pytest.mark.parametrize("text, message", [
    ("10 40 -90\n100 20 -95\n", "header"),
    ("# frequency_hz 10ma_db\n10 40\n100 20\n", "no column"),
    ("# frequency_hz 10ma_db 10ma_deg\n10 40 -90\n100 twenty -95\n", "bode.txt"),
])
def test_model_table_without_header_column_or_number_fails(tmp_path, text, message):
    path = tmp_path / "bode.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_table(path, ["frequency_hz", "10ma_deg"])
