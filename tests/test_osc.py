import numpy as np
import pytest

from meas import osc

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def run(frequency=3.2e9, amplitude=0.4, band=8, trim=16, vctrl=0.75, vcm=0.75, current=3e-3, stop=15e-9):
    """Synthetic osc bench run: p and n swing in antiphase around vreg."""
    t = np.arange(0.0, stop, 1e-12)
    phase = np.sin(2 * np.pi * frequency * t)
    data = {
        "time": t,
        "v(p)": 1.5 + amplitude * phase,
        "v(n)": 1.5 - amplitude * phase,
        "v(vreg)": np.full_like(t, 1.5),
        "i(vreg)": np.full_like(t, -current),
        "v(vctrl)": np.full_like(t, vctrl),
        "v(vcm)": np.full_like(t, vcm),
    }
    for k in range(4):
        data[f"v(band{k})"] = np.full_like(t, 1.5 * ((band >> k) & 1))
    for k in range(5):
        data[f"v(trim{k})"] = np.full_like(t, 1.5 * ((trim >> k) & 1))
    return data


def table(overlaps, low=3.0e9, step=30e6):
    """Point dicts for 16 bands with the given overlaps between band b and b + 1."""
    points = []
    bottom = low
    for band in range(16):
        top = bottom + step + (overlaps[band] if band < 15 else 10e6)
        for offset, f in ((-0.32, bottom), (0.32, top)):
            points.append({"band": band, "trim": 16, "vctrl": 0.75 + offset, "vcm": 0.75, "frequency": f})
        if band < 15:
            bottom = top - overlaps[band]
    return points


def test_point_frequency_amplitude_current():
    p = osc.point(run(frequency=3.1e9, amplitude=0.45, band=5, trim=16, vctrl=0.43, current=3.3e-3))
    assert p["frequency"] == pytest.approx(3.1e9, rel=1e-4)
    assert p["amplitude"] == pytest.approx(0.9, rel=1e-3)
    assert p["node_max"] == pytest.approx(1.95, abs=1e-3)
    assert p["tank_dc"] == pytest.approx(1.5, abs=1e-3)
    assert p["current"] == pytest.approx(3.3e-3)
    assert (p["band"], p["trim"]) == (5, 16)
    assert p["vctrl"] == pytest.approx(0.43)


def test_codes_lsb_first():
    p = osc.point(run(band=1, trim=30))
    assert (p["band"], p["trim"]) == (1, 30)


def test_bit_between_rails_raises():
    data = run()
    data["v(band2)"][:] = 0.75
    with pytest.raises(ValueError):
        osc.point(data)


def test_too_few_cycles_raises():
    with pytest.raises(ValueError):
        osc.point(run(stop=3e-9))


def test_missing_vector_raises():
    data = run()
    del data["i(vreg)"]
    with pytest.raises(ValueError):
        osc.point(data)


def test_band_figures_pick_smallest_overlap_either_order():
    overlaps = [20e6] * 15
    overlaps[3], overlaps[11] = 4e6, 9e6
    f_low, f_high, overlap = osc.band_figures(table(overlaps))
    assert overlap == pytest.approx(4e6)
    assert f_low == pytest.approx(3.0e9)
    overlaps[3], overlaps[11] = 9e6, 4e6
    assert osc.band_figures(table(overlaps))[2] == pytest.approx(4e6)


def test_gap_is_negative_overlap():
    overlaps = [15e6] * 15
    overlaps[7] = -6e6
    assert osc.band_figures(table(overlaps))[2] == pytest.approx(-6e6)


def test_high_end_is_top_band_at_high_vctrl():
    points = table([10e6] * 15)
    top = max(p["frequency"] for p in points if p["band"] == 15)
    assert osc.band_figures(points)[1] == top


def test_missing_band_raises():
    points = [p for p in table([10e6] * 15) if not (p["band"] == 9 and p["vctrl"] > 0.75)]
    with pytest.raises(ValueError):
        osc.band_figures(points)


def test_gain_sign_and_ratio():
    points = []
    for offset, f in ((-0.32, 3.160e9), (-0.05, 3.180e9), (0.0, 3.184e9), (0.05, 3.188e9), (0.32, 3.200e9)):
        points.append({"band": 8, "trim": 16, "vctrl": 0.75 + offset, "vcm": 0.75, "frequency": f})
    kvco, low, high = osc.gain(points)
    assert kvco == pytest.approx(80e6, rel=1e-6)
    assert low == pytest.approx((3.200e9 - 3.188e9) / 0.27 / 80e6)
    assert high == pytest.approx(1.0)
    falling = [dict(p, frequency=6.4e9 - p["frequency"]) for p in points]
    assert osc.gain(falling)[0] == pytest.approx(-80e6, rel=1e-6)


def test_gain_needs_runs_near_vcm():
    points = [{"band": 8, "trim": 16, "vctrl": 0.75 + x, "vcm": 0.75, "frequency": 3.2e9 + x * 1e8}
              for x in (-0.32, 0.0, 0.32)]
    with pytest.raises(ValueError):
        osc.gain(points)


def test_garbled_file_raises():
    with pytest.raises(ValueError):
        osc.load_file(CASES / "osc_garbled.dat")


def test_empty_directory_raises(tmp_path):
    with pytest.raises(ValueError):
        osc.load(tmp_path)


def test_table_round_trip(tmp_path):
    points = [osc.point(run(frequency=f, band=b)) for b, f in ((3, 3.05e9), (2, 3.02e9))]
    path = tmp_path / "osc_table.csv"
    osc.write_table(points, path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("band,trim,vctrl_v")
    assert lines[1].startswith("2,16,") and "3.020000" in lines[1]
    assert lines[2].startswith("3,16,")


def gain_points(kvco=100e6, centre=3.2e9):
    return [osc.point(run(frequency=centre + kvco * offset, vctrl=0.75 + offset)) for offset in (-0.16, -0.05, 0.0, 0.05, 0.16)]


def test_ripple_shift_against_still_run():
    points = gain_points()
    moving = run(frequency=3.2e9)
    t = moving["time"]
    moving["v(vctrl)"] = 0.75 + 0.04 * np.sin(2 * np.pi * 6.4e9 * t)
    points[2] = osc.point(moving)
    still = osc.point(run(frequency=3.199e9))
    result = osc.ripple_figures(points, still)
    assert result["vctrl_ripple_mv"] == pytest.approx(40, rel=0.01)
    assert result["still_ripple_mv"] == pytest.approx(0, abs=1e-6)
    assert result["ripple_shift_mhz"] == pytest.approx(1.0, rel=0.01)
    assert result["ripple_shift_mv"] == pytest.approx(10.0, rel=0.02)


def test_ripple_shift_sign():
    points = gain_points()
    still = osc.point(run(frequency=3.201e9))
    assert osc.ripple_figures(points, still)["ripple_shift_mhz"] == pytest.approx(-1.0, rel=0.01)


def test_still_run_in_other_band_raises():
    with pytest.raises(ValueError):
        osc.ripple_figures(gain_points(), osc.point(run(band=7)))


def test_missing_still_run_raises(tmp_path):
    with pytest.raises(ValueError):
        osc.load_file(tmp_path / "still_b1000_v0.dat")
