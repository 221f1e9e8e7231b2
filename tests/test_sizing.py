import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gmid_tables", ROOT / "tools/sizing/gmid_tables.py")
g = importlib.util.module_from_spec(spec)
spec.loader.exec_module(g)


# square-law device, gm/ID = 2/VGS and gm/gds = 20/VGS
def square_law_raw(polarity_sign=1.0, drop=None):
    vgs = np.linspace(0.01, 1.8, 1791)
    raw = {"v(v-sweep)": vgs}
    for device, _, lengths in g.DEVICES:
        for length in lengths:
            current = 1e-4 * vgs**2
            values = {"id": polarity_sign * current, "gm": 2e-4 * vgs, "gds": current / 10,
                      "cgg": np.full_like(vgs, 1e-15), "cgso": np.zeros_like(vgs),
                      "cgdo": np.zeros_like(vgs), "cgbo": np.zeros_like(vgs)}
            for quantity, column in values.items():
                name = g.device_vector(device, length, quantity).lower()
                if quantity == "id":
                    name = f"i({name})"
                if name != drop:
                    raw[name] = column
    return raw


def test_gmid_rows_known_answer():
    rows = g.gmid_rows("tt", square_law_raw())
    row = next(r for r in rows if r["device"] == "nfet_01v8" and r["l_um"] == 0.15 and r["gm_id"] == 10)
    assert row["vgs_v"] == pytest.approx(0.2, rel=1e-3)
    assert row["gm_gds"] == pytest.approx(100, rel=1e-3)
    assert row["id_w_ua_um"] == pytest.approx(1e-4 * 0.04 / 5 * 1e6, rel=1e-2)
    assert row["ft_ghz"] == pytest.approx(2e-4 * 0.2 / (2 * math.pi * 1e-15) / 1e9, rel=1e-3)
    five = next(r for r in rows if r["device"] == "nfet_01v8" and r["l_um"] == 0.15 and r["gm_id"] == 5)
    assert five["vgs_v"] == pytest.approx(0.4, rel=1e-3)


def test_gmid_rows_pmos_sign():
    rows = g.gmid_rows("tt", square_law_raw(polarity_sign=-1.0))
    row = next(r for r in rows if r["device"] == "pfet_01v8" and r["gm_id"] == 8)
    assert row["vgs_v"] == pytest.approx(0.25, rel=1e-3)


def test_gmid_above_peak_is_empty():
    vgs = np.linspace(0, 1, 101)
    gmid = np.where(vgs < 0.2, 5 + 100 * vgs, 25 - 20 * (vgs - 0.2))
    columns = {"gm_id": gmid, "id": np.ones_like(vgs)}
    assert g.interpolate_at_gmid(vgs, columns, 30) is None
    # the rising weak-inversion side must not be taken
    assert g.interpolate_at_gmid(vgs, columns, 15)["vgs"] == pytest.approx(0.7, abs=1e-9)


def test_gmid_missing_vector_fails():
    name = g.device_vector("pfet_01v8_lvt", 0.5, "gds").lower()
    with pytest.raises(g.SizingError):
        g.gmid_rows("tt", square_law_raw(drop=name))


def test_crossing_direction():
    time = np.linspace(0, 10, 1001)
    signal = np.sin(2 * math.pi * time / 10)
    assert g.crossing(time, signal, 0.5, 0, rising=True) == pytest.approx(10 / 12, abs=1e-3)
    assert g.crossing(time, signal, 0.5, 0, rising=False) == pytest.approx(5 * 10 / 12, abs=1e-3)
    with pytest.raises(g.SizingError):
        g.crossing(time, signal, 2.0, 0, rising=True)


def exponential_edge(falling, tau=1e-9, vdd=1.8, swing=1.5):
    time = np.linspace(0, 40e-9, 40001)
    start = 1e-9
    vin = np.clip((time - start) / 0.1e-9, 0, 1) * vdd
    decay = np.exp(-np.clip(time - start - 0.05e-9, 0, None) / tau)
    if not falling:
        vin = vdd - vin
    vout = swing * decay if falling else swing * (1 - decay)
    return time, vin, vout


@pytest.mark.parametrize("falling", [True, False])
def test_edge_figures_known_answer(falling):
    tau = 1e-9
    time, vin, vout = exponential_edge(falling, tau)
    delay, edge, settle = g.edge_figures(time, vin, vout, 1.8, 1.5, 1e-9, 40e-9, falling)
    assert delay == pytest.approx(tau * math.log(2), rel=1e-2)
    assert edge == pytest.approx(tau * math.log(9), rel=1e-2)
    assert settle == pytest.approx(tau * math.log(1 / g.SETTLE_FRACTION), rel=1e-2)


def test_edge_that_never_arrives_is_empty():
    time, vin, vout = exponential_edge(True, tau=50e-9)
    delay, edge, settle = g.edge_figures(time, vin, vout, 1.8, 1.5, 1e-9, 40e-9, True)
    assert delay is not None and edge is None and settle is None


def test_delay_rows_missing_output_fails():
    time, vin, _ = exponential_edge(True)
    with pytest.raises(g.SizingError):
        g.delay_rows("tt", {"time": time, "v(in)": vin})
