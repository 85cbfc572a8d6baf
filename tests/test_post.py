from pathlib import Path

import numpy as np
import pytest

from shaflash import post
from shaflash.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD, VREFP, VREFN = 1.8, 0.612, 0.100
PERIOD = 5e-9


@pytest.fixture(autouse=True)
def conditions(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREFP", str(VREFP))
    monkeypatch.setenv("SIGNOFF_VREFN", str(VREFN))


def write_record(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def steps(times, changes, values):
    """A column that holds each value from its change time on (changes must rise)."""
    return np.asarray(values)[np.searchsorted(changes, times, side="right") - 1]


def converter_record(codes_per_sample, start_edge, en_rise, step=20e-12):
    """Clock edges at (k + 0.5) PERIOD; the code of the sample taken at edge k shows after edge k + 3."""
    times = np.arange(0, (len(codes_per_sample) + start_edge + 8) * PERIOD, step)
    edges = (np.arange(len(codes_per_sample) + start_edge + 8) + 0.5) * PERIOD
    clock = np.where(((times / PERIOD) % 1.0 >= 0.5) & (times >= edges[start_edge] - PERIOD / 2), VDD, 0.0)
    shown = np.zeros(edges.size, dtype=int)
    flag = np.zeros(edges.size, dtype=bool)
    for sample, code in enumerate(codes_per_sample):
        shown[start_edge + sample + 3] = code
        flag[start_edge + sample + 3] = True
    codes = steps(times, edges + 0.3e-9, shown)
    valid = steps(times, edges + 0.3e-9, flag) * VDD
    columns = {"time": times, "v(en)": np.where(times > en_rise, VDD, 0.0), "v(valid)": valid}
    for bit in range(5, -1, -1):
        columns[f"v(code{bit})"] = ((codes >> bit) & 1) * VDD
    columns["v(xdut.clkl_1)"] = clock
    return columns, edges


def test_read_record_maps_names(tmp_path):
    write_record(tmp_path / "r.txt", {"time": np.array([0.0, 1.0]), "v(a)": np.array([2.0, 3.0])})
    record = post.read_record(tmp_path / "r.txt")
    assert list(record["v(a)"]) == [2.0, 3.0]


@pytest.mark.parametrize("case", ["garbled_record.txt", "short_row_record.txt", "unnamed_record.txt", "absent.txt"])
def test_read_record_refuses_a_bad_file(case):
    with pytest.raises(MeasureError):
        post.read_record(CASES / case)


def test_code_stream_pairs_each_code_with_its_sampling_edge():
    codes = list(range(10, 30))
    columns, edges = converter_record(codes, start_edge=2, en_rise=1e-9)
    sampled, read, valid = post.code_stream(columns, VDD)
    assert list(read[valid]) == codes
    assert np.allclose(sampled[valid], edges[2:2 + len(codes)], atol=30e-12)


def test_wake_figures_from_a_synthetic_record(tmp_path):
    lsb = (VREFP - VREFN) / 64
    codes = [5, 60, 31, 32, 0, 63, 17, 44, 9, 50, 22, 40, 3, 58, 27, 36]
    columns, edges = converter_record(codes, start_edge=20, en_rise=41.3e-9)
    times = columns["time"]
    # vin holds the centre of each code around its sampling edge; one sample is two codes off
    centres = [VREFN + (code + 0.5) * lsb for code in codes]
    centres[6] += 2 * lsb
    columns["v(vin)"] = steps(times, np.concatenate([[0.0], edges[20:20 + len(codes)] - PERIOD / 2]), [VREFN] + centres)
    columns["v(iref)"] = np.full(times.size, 0.6)
    columns["v(vddl)"] = np.where(times > 41.3e-9, VDD, 0.0)
    on = times > 41.3e-9
    columns["i(vsupply)"] = np.where(on, -4e-3, -3e-6)
    columns["i(vrp)"] = np.where(on, -1e-3, -1e-6)
    columns["i(vrn)"] = np.where(on, 1e-3, 1e-6)
    columns["i(viref)"] = np.where(on, 20e-6, 0.5e-6)
    write_record(tmp_path / "wake.txt", columns)
    figures = post.wake(tmp_path)
    first_valid = edges[20 + 3] + 0.3e-9
    assert figures["wake_ns"] == pytest.approx((first_valid - 41.3e-9) * 1e9, abs=0.05)
    assert "pd_ua" not in figures
    assert figures["active_mw"] == pytest.approx((VDD * 4e-3 + VREFP * 1e-3 - VREFN * 1e-3 + 0.6 * 20e-6) * 1e3, rel=1e-3)
    assert figures["code_errors"] == 1
    assert figures["codes_checked"] == len(codes)


def steady_wake_record(codes):
    """A wake record with steady pins and the logic rail up from en on."""
    columns, _ = converter_record(codes, start_edge=20, en_rise=41.3e-9)
    times = columns["time"]
    columns["v(vddl)"] = np.where(times > 41.3e-9, VDD, 0.0)
    columns["v(vin)"] = np.full(times.size, 0.3)
    columns["v(iref)"] = np.full(times.size, 0.6)
    for name in ("i(vsupply)", "i(vrp)", "i(vrn)", "i(viref)"):
        columns[name] = np.full(times.size, -1e-3)
    return columns


def test_wake_refuses_a_logic_rail_left_up_through_the_power_down(tmp_path):
    columns = steady_wake_record(list(range(10, 30)))
    columns["v(vddl)"] = np.full(columns["time"].size, 0.9 * VDD)
    write_record(tmp_path / "wake.txt", columns)
    with pytest.raises(MeasureError, match="logic rail"):
        post.wake(tmp_path)


def test_wake_refuses_too_few_cycles_after_valid(tmp_path):
    columns = steady_wake_record(list(range(10, 26)))
    times = columns["time"]
    # cut the record 10 cycles after valid rises
    keep = times < (20 + 3 + 10.5) * PERIOD
    write_record(tmp_path / "wake.txt", {name: values[keep] for name, values in columns.items()})
    with pytest.raises(MeasureError, match="active power"):
        post.wake(tmp_path)


def test_wake_refuses_a_record_without_a_wake_up(tmp_path):
    columns, _ = converter_record(list(range(16)), start_edge=20, en_rise=41.3e-9)
    columns["v(valid)"] = np.zeros(columns["time"].size)
    for name in ("v(vin)", "v(iref)", "i(vsupply)", "i(vrp)", "i(vrn)", "i(viref)"):
        columns[name] = np.zeros(columns["time"].size)
    write_record(tmp_path / "wake.txt", columns)
    with pytest.raises(MeasureError):
        post.wake(tmp_path)


def test_ramp_counts_missing_codes(tmp_path):
    lsb = (VREFP - VREFN) / 64
    levels = VREFN + lsb * (np.arange(140) * 0.5 - 2)
    codes = np.clip(np.floor((levels - VREFN) / lsb), 0, 63).astype(int)
    codes[codes == 37] = 36
    columns, edges = converter_record(list(codes), start_edge=2, en_rise=1e-9)
    columns["v(vin)"] = np.interp(columns["time"], edges[2:2 + levels.size], levels)
    write_record(tmp_path / "ramp.txt", columns)
    figures = post.ramp(tmp_path)
    assert figures["missing_codes"] == 1
    assert figures["first_code"] == 0 and figures["last_code"] == 63 and figures["wraps"] == 0
    # a missing code still has both its transitions, at one level
    assert figures["transitions_found"] == 63 and figures["dnl_peak_lsb"] == pytest.approx(1.0, abs=0.1)


def test_ramp_leaves_out_dnl_without_every_transition(tmp_path):
    lsb = (VREFP - VREFN) / 64
    levels = VREFN + lsb * (np.arange(130) * 0.5 - 2)
    codes = np.minimum(np.clip(np.floor((levels - VREFN) / lsb), 0, 63).astype(int), 62)
    columns, edges = converter_record(list(codes), start_edge=2, en_rise=1e-9)
    columns["v(vin)"] = np.interp(columns["time"], edges[2:2 + levels.size], levels)
    write_record(tmp_path / "ramp.txt", columns)
    figures = post.ramp(tmp_path)
    assert figures["missing_codes"] == 1 and figures["transitions_found"] == 62
    assert "dnl_peak_lsb" not in figures and "inl_peak_lsb" not in figures


def test_main_fails_without_its_conditions(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_VDD")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["wake"]) == 1
    assert "error" in capsys.readouterr().err
    assert post.main(["nothing"]) == 2


def sine_record(tap_amplitude, tap_mean=0.356):
    lsb = (VREFP - VREFN) / 64
    samples = np.arange(140)
    tone = 0.356 + 0.2282 * np.sin(2 * np.pi * 61 / 128 * samples + 0.3)
    codes = np.clip(np.floor((tone - VREFN) / lsb), 0, 63).astype(int)
    columns, edges = converter_record(list(codes), start_edge=2, en_rise=1e-9, step=50e-12)
    times = columns["time"]
    columns["v(vin)"] = np.full(times.size, 0.356)
    columns["v(xdut.tap32)"] = tap_mean + tap_amplitude * np.sin(2 * np.pi * 95.3125e6 * times)
    return columns


def test_sine_figures_from_a_synthetic_record(tmp_path):
    write_record(tmp_path / "sine.txt", sine_record(2e-3))
    figures = post.sine(tmp_path)
    # an ideal 6-bit quantiser of a -1 dBFS tone
    assert 35 < figures["sndr_db"] < 38
    assert figures["tap32_swing_mv"] == pytest.approx(2 / np.sqrt(2), rel=0.02)


def test_sine_tap_swing_ignores_the_tap_level(tmp_path):
    write_record(tmp_path / "sine.txt", sine_record(1e-3, tap_mean=0.4))
    assert post.sine(tmp_path)["tap32_swing_mv"] == pytest.approx(1 / np.sqrt(2), rel=0.02)


def test_sine_refuses_a_record_without_the_tap(tmp_path):
    columns = sine_record(1e-3)
    del columns["v(xdut.tap32)"]
    write_record(tmp_path / "sine.txt", columns)
    with pytest.raises(MeasureError):
        post.sine(tmp_path)


def standby_record(supply=-3e-6, vrefp=-1e-6, vrefn=1e-6, iref=0.5e-6, stop=40e-9, step=10e-12):
    """Pin currents of a powered-down converter, each ammeter's sign as in the harness, clock rising at 2.5 + 5k ns."""
    times = np.arange(0, stop + step / 2, step)
    phase = (times / PERIOD) % 1.0
    columns = {"time": times, "v(clk)": np.where((phase >= 0.5) & (times > PERIOD / 2), VDD, 0.0),
               "v(en)": np.zeros(times.size), "v(iref)": np.full(times.size, 1.79), "v(vddl)": np.full(times.size, 0.2)}
    for name, value in (("i(vsupply)", supply), ("i(vrp)", vrefp), ("i(vrn)", vrefn), ("i(viref)", iref)):
        columns[name] = np.full(times.size, value)
    for index in range(63):
        columns[f"v(xdut.dout{index})"] = np.full(times.size, VDD if index % 9 == 8 else 0.0)
    return columns


def test_standby_adds_the_magnitude_of_each_pin_current(tmp_path):
    write_record(tmp_path / "standby.txt", standby_record())
    figures = post.standby(tmp_path)
    assert figures["pd_ua"] == pytest.approx(3 + 1 + 1 + 0.5, rel=1e-6)
    assert figures["pd_supply_ua"] == pytest.approx(3, rel=1e-6)
    assert figures["pd_vrefp_ua"] == pytest.approx(1, rel=1e-6)
    assert figures["pd_vrefn_ua"] == pytest.approx(-1, rel=1e-6)
    assert figures["pd_iref_ua"] == pytest.approx(0.5, rel=1e-6)
    assert figures["pd_iref_v"] == pytest.approx(1.79)
    assert figures["cycles"] % 2 == 0 and figures["cycles"] >= 4


def test_standby_current_ignores_the_charge_of_clock_edges(tmp_path):
    columns = standby_record(supply=-2e-6, vrefp=0.0, vrefn=0.0, iref=0.0)
    times = columns["time"]
    # 0.5 mA spikes of 25 fC at every clock edge, in at the rising edge and out at the falling one
    width = 20e-12
    for edge in (np.arange(8) + 0.5) * PERIOD:
        for centre, sign in ((edge, -1), (edge + PERIOD / 2, 1)):
            columns["i(vsupply)"] = columns["i(vsupply)"] + sign * 0.5e-3 * np.exp(-0.5 * ((times - centre) / width) ** 2)
    write_record(tmp_path / "standby.txt", columns)
    assert post.standby(tmp_path)["pd_ua"] == pytest.approx(2.0, abs=0.05)


def test_standby_refuses_a_current_still_settling(tmp_path):
    columns = standby_record()
    columns["i(vsupply)"] = -3e-6 - 20e-6 * np.exp(-columns["time"] / 10e-9)
    write_record(tmp_path / "standby.txt", columns)
    with pytest.raises(MeasureError, match="settled"):
        post.standby(tmp_path)


def test_standby_refuses_an_output_latch_half_way(tmp_path):
    columns = standby_record()
    columns["v(xdut.dout40)"] = np.full(columns["time"].size, 0.9)
    write_record(tmp_path / "standby.txt", columns)
    with pytest.raises(MeasureError, match="dout40"):
        post.standby(tmp_path)


def test_standby_refuses_en_high(tmp_path):
    columns = standby_record()
    columns["v(en)"] = np.where(columns["time"] > 30e-9, VDD, 0.0)
    write_record(tmp_path / "standby.txt", columns)
    with pytest.raises(MeasureError, match="en rose"):
        post.standby(tmp_path)


@pytest.mark.parametrize("missing", ["i(viref)", "v(xdut.dout62)", "v(clk)"])
def test_standby_refuses_a_record_without_a_probe(tmp_path, missing):
    columns = standby_record()
    del columns[missing]
    write_record(tmp_path / "standby.txt", columns)
    with pytest.raises(MeasureError):
        post.standby(tmp_path)


def test_standby_refuses_a_short_record(tmp_path):
    write_record(tmp_path / "standby.txt", standby_record(stop=25e-9))
    with pytest.raises(MeasureError, match="clock cycles"):
        post.standby(tmp_path)
