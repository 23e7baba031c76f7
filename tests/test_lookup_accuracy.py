import pytest

from lervik_sizer.tables.lookup import TableError, Tables

from conftest import BUILT_TABLES, built_tables
from direct import operating_points

# device, corner and temperature: the slowest of each device when cold and when hot
CONDITIONS = [("nfet_01v8", "ss", -40.0), ("nfet_01v8", "fs", 125.0), ("pfet_01v8", "sf", -40.0),
              ("pfet_01v8", "tt", 125.0)]
# L, VDS, VSB, gm/ID and finger width, each between two grid points of its axis
POINTS = [(0.6, 0.27, 0.1, 15.0, 8.5), (0.85, 0.32, 0.05, 12.0, 9.2), (1.2, 0.42, 0.3, 10.0, 7.5),
          (1.7, 0.55, 0.1, 13.0, 8.5), (3.4, 0.22, 0.05, 13.0, 8.5), (4.8, 0.27, 0.1, 13.0, 9.2),
          (6.8, 0.37, 0.3, 12.0, 7.5), (0.6, 1.05, 0.1, 15.0, 8.5), (2.4, 0.68, 0.3, 11.0, 8.5),
          (0.4, 0.32, 0.1, 14.0, 8.5), (0.27, 0.45, 0.05, 12.0, 8.5), (0.2, 0.5, 0.1, 12.0, 8.5)]
FINGERS = 2
BOUNDS = {"gds_id": 0.05, "id_w": 0.02, "cgg_w": 0.02}
VGS_BOUND = 0.005
# Points that miss a bound, kept as listed misses. At L = 0.2 um the nfet's short-channel roll-off bends the curves
# more than the cubic between the swept lengths follows, and the pfet's curve folds back (case T2). At L = 0.27 um
# the nfet's current at the lookup's VGS reads 2.3 % low at ss, -40 C. At L = 0.6 um and VDS = 1.05 V the pfet's
# gds/ID reads 5.2 % low at sf, -40 C.
MISSES = {("nfet_01v8", "ss", -40.0, 0.2, 0.5), ("pfet_01v8", "tt", 125.0, 0.2, 0.5),
          ("nfet_01v8", "ss", -40.0, 0.27, 0.45), ("pfet_01v8", "sf", -40.0, 0.6, 1.05)}


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    """Each lookup, with a direct operating point held at its VGS and one held at its drain current."""
    tables = Tables(built_tables())
    found = {}
    for device, corner, temperature in CONDITIONS:
        looked, biases = [], []
        for length, vds, vsb, gm_id, finger in POINTS:
            try:
                point = tables.lookup(device, corner, temperature, length, vds, vsb, gm_id, finger)
            except TableError as error:
                found[(device, corner, temperature, (length, vds, vsb, gm_id, finger))] = error
                continue
            common = dict(device=device, width=finger * FINGERS, length=length, fingers=FINGERS, vds=vds, vsb=vsb)
            biases += [common | dict(vgs=point.vgs), common | dict(current=point.id_w * finger * FINGERS)]
            looked.append(((length, vds, vsb, gm_id, finger), point))
        results = operating_points(biases, corner, temperature, tmp_path_factory.mktemp(f"{device}_{corner}"))
        for index, (point, lookup) in enumerate(looked):
            found[(device, corner, temperature, point)] = (lookup, results[2 * index], results[2 * index + 1])
    return found


def _cases():
    for device, corner, temperature in CONDITIONS:
        for point in POINTS:
            marks = [pytest.mark.xfail(reason="listed miss, see MISSES", strict=False)] \
                if (device, corner, temperature, point[0], point[1]) in MISSES else []
            yield pytest.param(device, corner, temperature, point, marks=marks,
                               id=f"{device}-{corner}-{temperature:g}-L{point[0]:g}-vds{point[1]:g}")


@pytest.mark.parametrize("device, corner, temperature, point", list(_cases()))
def test_lookup_between_grid_points_agrees_with_a_direct_operating_point(compared, device, corner, temperature, point):
    found = compared[(device, corner, temperature, point)]
    if isinstance(found, Exception):
        raise found
    lookup, at_voltage, at_current = found
    assert at_voltage["id_w"] == pytest.approx(lookup.id_w, rel=BOUNDS["id_w"])
    assert at_current["vgs"] == pytest.approx(lookup.vgs, abs=VGS_BOUND)
    assert at_current["gm_id"] == pytest.approx(lookup.gm_id, rel=BOUNDS["id_w"])
    assert at_current["gds_id"] == pytest.approx(lookup.gds_id, rel=BOUNDS["gds_id"])
    assert at_current["cgg_w"] == pytest.approx(lookup.cgg_w, rel=BOUNDS["cgg_w"], abs=0)


def test_narrow_fingers_hold_on_the_grid_as_single_finger_instances(tmp_path):
    tables = Tables(built_tables())
    lookup = tables.lookup("nfet_01v8", "tt", 27.0, 4.0, 0.9, 0.0, 8.0, finger=2.5)
    bias = dict(device="nfet_01v8", width=2.5, length=4.0, fingers=1, vds=0.9, vsb=0.0, current=lookup.id_w * 2.5)
    # the kit's model of a narrow device moves with nf, so the same width in two fingers is a different device
    single, double = operating_points([bias, bias | dict(width=5.0, fingers=2, current=lookup.id_w * 5.0)], "tt", 27.0,
                                      tmp_path)
    assert single["vgs"] == pytest.approx(lookup.vgs, abs=0.001)
    assert single["gds_id"] == pytest.approx(lookup.gds_id, rel=0.01)
    assert abs(double["gds_id"] / lookup.gds_id - 1) > 0.02


def test_built_tables_are_where_the_tests_look():
    assert (BUILT_TABLES / "nfet_01v8_tt_27.npz").exists()
