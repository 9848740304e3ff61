# ---------------------------------------------------------------------------
# test_gmid.py  Parsing and arithmetic of the gm/ID tables
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from havel import gmid

UT    = 0.025852
SLOPE = 1.4
VT    = 0.5
BETA  = 2e-4

SMALL_TABLE = """\
device,corner,l_um,vds,vgs,id_a,id_per_um,gm_s,gm_id,gds_s
nfet_01v8,tt,1,0.900,0.300,1e-8,1e-8,2e-7,20,1e-10
nfet_01v8,tt,1,0.900,0.400,1e-7,1e-7,1.5e-6,15,1e-9
nfet_01v8,tt,1,0.900,0.500,1e-6,1e-6,1e-5,10,1e-8
nfet_01v8,tt,1,0.900,0.600,1e-5,1e-5,5e-5,5,1e-7
nfet_01v8,tt,1,0.100,0.400,5e-8,5e-8,5e-7,10,1e-7
nfet_01v8,tt,2,0.900,0.400,3e-8,3e-8,3e-7,10,1e-10
"""

HUMP_TABLE = """\
device,corner,l_um,vds,vgs,id_a,id_per_um,gm_s,gm_id,gds_s,cgg_f
pfet_01v8,tt,8,0.900,0.300,1e-9,1e-9,2e-8,20,0,1e-15
pfet_01v8,tt,8,0.900,0.400,1e-8,1e-8,1.6e-7,16,0,1e-15
pfet_01v8,tt,8,0.900,0.500,1e-7,1e-7,1.7e-6,17,0,1e-15
pfet_01v8,tt,8,0.900,0.600,1e-6,1e-6,1e-5,10,0,1e-15
pfet_01v8,tt,8,0.900,0.700,1e-5,1e-5,5e-5,5,0,1e-15
"""


def ekv_current(vgs):
    charge = np.log1p(np.exp((np.asarray(vgs) - VT) / (2 * SLOPE * UT)))
    return 2 * SLOPE * BETA * UT**2 * charge**2


def ekv_current_at(gm_id):
    # (1 - exp(-q)) / q falls monotonically with the charge q
    low, high = 1e-9, 1e3
    for _ in range(200):
        middle = 0.5 * (low + high)
        if (1 - math.exp(-middle)) / middle > gm_id * SLOPE * UT:
            low = middle
        else:
            high = middle
    return 2 * SLOPE * BETA * UT**2 * low**2


@pytest.fixture
def small_table(tmp_path):
    path = tmp_path / "nfet_01v8_tt.csv"
    path.write_text(SMALL_TABLE)
    return gmid.read_table(path)


# ---------------------------------------------------------------------------
# gm/ID arithmetic
# ---------------------------------------------------------------------------

def test_weak_inversion_gm_id():
    vgs = np.arange(0.0, 0.4, 0.01)
    current = 1e-12 * np.exp(vgs / (SLOPE * UT))
    assert np.allclose(gmid.gm_over_id(vgs, current), 1 / (SLOPE * UT), rtol=1e-9)


def test_square_law_gm_id():
    vgs = np.arange(0.6, 1.8, 0.01)
    current = 0.5 * BETA * (vgs - VT) ** 2
    assert np.allclose(gmid.gm_over_id(vgs, current), 2 / (vgs - VT), rtol=1e-2)


def test_constant_current_threshold():
    vgs = np.arange(0.0, 1.0, 0.01)
    current = 1e-12 * np.exp(vgs / (SLOPE * UT))
    expected = SLOPE * UT * math.log(1e-7 / 1e-12)
    assert gmid.crossing(vgs, current, 1e-7) == pytest.approx(expected, abs=1e-9)
    assert gmid.crossing(vgs, current, 1.0) is None


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

def test_lookup_hand_written(small_table):
    point = gmid.lookup(small_table, "nfet_01v8", "tt", 1.0, gm_id=12.5)
    assert point.vgs == pytest.approx(0.45)
    assert point.id_per_um == pytest.approx(math.sqrt(1e-7 * 1e-6))

    point = gmid.lookup(small_table, "nfet_01v8", "tt", 1.0, vgs=0.35)
    assert point.id_per_um == pytest.approx(math.sqrt(1e-8 * 1e-7))
    assert point.gm_id == pytest.approx(17.5)

    linear = gmid.lookup(small_table, "nfet_01v8", "tt", 1.0, vgs=0.4, vds=0.1)
    assert linear.id_per_um == pytest.approx(5e-8)
    assert np.isnan(small_table["cgg_f"]).all()


def test_lookup_out_of_range(small_table):
    for gm_id in (25.0, 4.0):
        with pytest.raises(ValueError):
            gmid.lookup(small_table, "nfet_01v8", "tt", 1.0, gm_id=gm_id)
    with pytest.raises(gmid.GmidError):
        gmid.lookup(small_table, "nfet_01v8", "ff_hot", 1.0, gm_id=10.0)


def test_lookup_takes_highest_vgs_over_hump(tmp_path):
    path = tmp_path / "pfet_01v8_tt.csv"
    path.write_text(HUMP_TABLE)
    table = gmid.read_table(path)
    point = gmid.lookup(table, "pfet_01v8", "tt", 8.0, gm_id=16.5)
    assert point.vgs == pytest.approx(0.5 + 0.1 * 0.5 / 7)
    assert gmid.lookup(table, "pfet_01v8", "tt", 8.0, gm_id=18.0).vgs == pytest.approx(0.35)


def test_lookup_on_ekv_curve(tmp_path):
    vgs = np.arange(0.0, 1.8 + 1e-9, 0.01)
    current = ekv_current(vgs)
    gm_id = gmid.gm_over_id(vgs, current)
    rows = [("nfet_01v8", "tt", 1.0, 0.9, v, i, i, g * i, g, 0.0, 0.0)
            for v, i, g in zip(vgs, current, gm_id)]
    path = tmp_path / "nfet_01v8_tt.csv"
    gmid.write_csv(path, rows)
    table = gmid.load_tables(tmp_path)
    for target in (5.0, 10.0, 15.0, 20.0, 25.0):
        point = gmid.lookup(table, "nfet_01v8", "tt", 1.0, gm_id=target)
        assert point.id_per_um == pytest.approx(ekv_current_at(target), rel=0.01)


# ---------------------------------------------------------------------------
# Table rows from sweep columns
# ---------------------------------------------------------------------------

def test_pfet_rows_from_sweep():
    corner = gmid.CORNERS["tt"]
    devices = gmid.instances([1.0])
    vgs = np.arange(0.0, corner.vdd + 1e-9, gmid.VGS_STEP)
    lam = 0.2
    outputs = {}
    for name, vds in gmid.sweep_points(corner):
        columns = {"v-sweep": vgs}
        for instance in devices:
            current = ekv_current(vgs) * instance.w_um * (1 + lam * vds)
            columns[gmid.meter(instance)] = -current
            columns[gmid.vector("pfet_01v8", instance, "id")] = current
            columns[gmid.vector("pfet_01v8", instance, "cgg")] = np.full_like(vgs, 1e-15)
        outputs[name] = columns
    sweep = gmid.Sweep("pfet_01v8", corner, devices, outputs)
    gmid.check_scaling(sweep)

    rows = [row for row in gmid.table_rows(sweep) if row[3] == corner.vdd / 2]
    assert len(rows) == len(vgs)
    data = np.array([row[4:] for row in rows])
    current = ekv_current(vgs) * (1 + lam * corner.vdd / 2)
    assert np.allclose(data[:, 1], current, rtol=1e-12)
    assert np.allclose(data[:, 5], current / (1 + lam * corner.vdd / 2) * lam, rtol=1e-6)
    assert np.allclose(data[:, 4], data[:, 3] / data[:, 1])


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------

WRDATA = """\
 v-sweep        i(vm1)         @m.x1.msky130_fd_pr__nfet_01v8[id]
 0.0000000e+00  1.0221771e-12  9.3262790e-14
 1.0000000e-02  1.0581200e-12  1.2097148e-13
"""


def test_wrdata_parses():
    columns = gmid.parse_wrdata(WRDATA)
    assert list(columns) == ["v-sweep", "i(vm1)", "@m.x1.msky130_fd_pr__nfet_01v8[id]"]
    assert columns["i(vm1)"][1] == pytest.approx(1.05812e-12)


@pytest.mark.parametrize("line", [
    " 2.0000000e-02  1.1047400e-12  1.5e-1x3",
    " 2.0000000e-02  1.1047400e-12",
    " 2.0000000e-02  nan  1.5e-13",
])
def test_garbled_wrdata_fails(line):
    with pytest.raises(gmid.GmidError):
        gmid.parse_wrdata(WRDATA + line + "\n")


def test_missing_output_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="missing"):
        gmid.read_output(tmp_path / "sat.txt", ["i(vm1)"])


def test_short_output_fails(tmp_path):
    path = tmp_path / "sat.txt"
    path.write_text(WRDATA)
    with pytest.raises(gmid.GmidError, match="points"):
        gmid.read_output(path, ["i(vm1)"], points=181)


def test_log_error_fails():
    log = "Circuit: * gm/id sweep\nError: unknown subckt: x3 d3 g 0 0 sky130_fd_pr__nokit\n"
    with pytest.raises(gmid.GmidError, match="unknown subckt"):
        gmid.check_log(log)
    gmid.check_log("No. of Data Rows : 181\n")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="model file not found"):
        gmid.model_includes(tmp_path / "nokit", "tt")


def test_deck_junctions_and_mirror():
    deck, devices = gmid.build_deck("pfet_01v8", gmid.CORNERS["ff_hot"], [0.15],
                                    ["a.spice", "b.spice"])
    assert len(devices) == 2
    assert "w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58" in deck
    assert "w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" in deck
    assert deck.index("MC_MM_SWITCH=0") < deck.index('.include "a.spice"') \
        < deck.index('.include "b.spice"')
    assert "vs s 0 1.98" in deck and ".temp 70" in deck
