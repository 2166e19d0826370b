import pytest

from scripts import converter


def search_with(frequencies, monkeypatch):
    asked = []

    def fake(env, code, runs):
        asked.append(code)
        return frequencies[code]

    monkeypatch.setattr(converter, "saw_frequency", fake)
    return converter.trim_search({}), asked


@pytest.mark.parametrize("scale, expected", [
    # 5.9% steps, nominal at code 4
    (1.00, 4),
    # a slow die: 4.0 MHz lies between codes 6 and 7, nearer 7
    (0.855, 7),
    # a fast die lands on code 0
    (1.25, 0),
])
def test_trim_search_finds_the_nearest_code(scale, expected, monkeypatch):
    frequencies = [scale * 4.0e6 * 1.059 ** (code - 4) for code in range(8)]
    (code, fsw), asked = search_with(frequencies, monkeypatch)
    nearest = min(range(8), key=lambda one: abs(frequencies[one] - 4.0e6))
    assert code == nearest == expected
    assert fsw == frequencies[code]
    assert len(set(asked)) <= 5


@pytest.mark.parametrize("low, high, expected", [
    (3.95e6, 4.10e6, 3),
    (3.91e6, 4.02e6, 4),
])
def test_trim_search_compares_neighbours_in_both_orders(low, high, expected, monkeypatch):
    frequencies = [3.3e6, 3.5e6, 3.7e6, low, high, 4.4e6, 4.7e6, 5.0e6]
    (code, _), _ = search_with(frequencies, monkeypatch)
    assert code == expected


def test_header_needs_its_temperature(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".option seed=1\n.param vdd=3.0\n")
    with pytest.raises(converter.BenchError, match="temp"):
        converter.header(path, temp=27, vdd=3.3)


def test_header_takes_the_trim_conditions(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".option seed=1\n.temp -40\n.param vdd=3.6\n")
    text = converter.header(path, temp=27, vdd=3.3)
    assert ".temp 27\n" in text and ".param vdd=3.3\n" in text and "-40" not in text


def test_unknown_bench_fails():
    with pytest.raises(converter.BenchError, match="no converter bench"):
        converter.main("nobench")


def test_outside_signoff_fails(monkeypatch):
    for name in ("DIR", "HEADER", "NETLIST", "VDD", "CORNER"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(converter.BenchError, match="not set"):
        converter.main("convert")
