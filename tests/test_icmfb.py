import dataclasses
import math
import tomllib

import pytest

from lervik_sizer import spec
from lervik_sizer.sizes import SizeError, Transistor
from lervik_sizer.sizing import icmfb
from lervik_sizer.sizing import network as input_network
from lervik_sizer.tables.lookup import RangeError

from conftest import ROOT

SPEC = ROOT / "specs" / "first_integrator.toml"
REFERENCE = Transistor("bias_reference", "nfet_01v8", width=23.14, length=5.6, fingers=2, units=1)


class Curve:
    def __init__(self, gm_id, folds=False):
        self.high = gm_id
        self._gm_id = gm_id
        self._folds = folds

    def at_density(self, density):
        if self._folds:
            raise RangeError("gm_id", "folds back")
        return dataclasses.make_dataclass("Point", ["gm_id"])(self._gm_id)


class Tables:
    """gm/ID of the sense pair by corner, the same at every density."""

    def __init__(self, by_corner, folds=False):
        self.by_corner = by_corner
        self.folds = folds

    def curve(self, device, corner, temperature, length, vds, vsb, finger):
        return Curve(self.by_corner[corner], self.folds)


@pytest.fixture(scope="module")
def specification():
    return spec.load(SPEC)


@pytest.fixture(scope="module")
def network(specification):
    return input_network.first(specification, feedback=15, icmfb=3)


def test_the_loop_gain_is_the_hand_calculation(specification, network):
    """At one point: gm = 20 x 100 nA / 2 = 1 uS, gm T / Cint = 1 uS x 480 ns / 1 pF = 0.48 with the typical unit
    of 0.25 pF, and 2 Cicm over both nodes and both plates."""
    loops = icmfb.loop_gains(Tables({"tt": 20.0}), specification, ("tt",), network, 100e-9, 4)
    unit = network.unit * network.spreads["typical"]
    nodes = 2 * (15 * unit + 0.2e-12)
    plates = 1.2e-12 + 1e-12 + 8 * unit + 12 * unit
    expected = 1e-6 * 480e-9 / (4 * unit) * 2 * 3 * unit / (nodes + plates)
    found = loops["tt, -40 C, typical capacitance, Cx = 1.2 pF, stray 1 pF"]
    assert unit == pytest.approx(0.25e-12, rel=0.01)
    assert found.gain == pytest.approx(expected, rel=1e-9)
    assert found.gain == pytest.approx(0.48 * 1.5 / (2 * 3.95 + 7.2), rel=0.02)
    assert found.memory == pytest.approx(nodes / (nodes + plates), rel=1e-9)


def test_the_decay_of_real_and_complex_poles():
    """(1 - sqrt(0.5))^2 = 0.0858: under it the roots of z^2 - (1 + m - g) z + m are real, over it complex with
    modulus sqrt(m)."""
    critical = (1 - math.sqrt(0.5)) ** 2
    assert icmfb.Loop("", critical * 0.99, 0.5).damped
    assert not icmfb.Loop("", critical * 1.01, 0.5).damped
    assert icmfb.Loop("", 0.05, 0.5).decay == pytest.approx((1.45 + math.sqrt(1.45 ** 2 - 2)) / 2, rel=1e-9)
    assert icmfb.Loop("", 0.2, 0.5).decay == pytest.approx(math.sqrt(0.5), rel=1e-9)
    assert icmfb.Loop("", 0.05, 0.5).decay > icmfb.Loop("", 0.2, 0.5).decay


@pytest.mark.parametrize("corners", [("tt", "ss"), ("ss", "tt")])
def test_the_weakest_point_sets_the_sense_current_in_either_order(specification, network, corners):
    """ss has half the gm/ID of tt, so ss sets the current, whichever comes first, and every point's gain is at least
    the margin over its critical gain, the weakest exactly."""
    tables = Tables({"tt": 24.0, "ss": 12.0})
    found = icmfb.design(tables, specification, corners, network)
    loops = icmfb.loop_gains(tables, specification, corners, network, found.sense, found.integrator_units)
    ratios = [one.gain / (1 - math.sqrt(one.memory)) ** 2 for one in loops.values()]
    assert min(ratios) == pytest.approx(1 + specification.icmfb_damping_margin, rel=1e-6)
    assert found.strongest.where.startswith("tt,")
    assert found.weakest.decay == max(one.decay for one in loops.values())
    other = icmfb.design(tables, specification, tuple(reversed(corners)), network)
    assert other.sense == pytest.approx(found.sense, rel=1e-12)


def test_a_folding_curve_takes_its_highest_gm_id(specification, network):
    folding = icmfb.design(Tables({"tt": 20.0}, folds=True), specification, ("tt",), network)
    plain = icmfb.design(Tables({"tt": 20.0}), specification, ("tt",), network)
    assert folding.sense == pytest.approx(plain.sense, rel=1e-12)


def test_a_current_over_the_allowance_is_refused(specification, network):
    tables = Tables({"tt": 20.0})
    found = icmfb.design(tables, specification, ("tt",), network)
    just_under = dataclasses.replace(specification, icmfb_current=found.supply * 0.999)
    with pytest.raises(SizeError, match="icmfb"):
        icmfb.design(tables, just_under, ("tt",), network)
    icmfb.design(tables, dataclasses.replace(specification, icmfb_current=found.supply * 1.001), ("tt",), network)


def test_the_devices_mirror_their_currents(specification, network):
    found, devices, capacitors = icmfb.size(Tables({"tt": 20.0}), specification, ("tt",), network, REFERENCE)
    named = {one.group: one for one in devices}
    assert set(named) == set(icmfb.GROUPS)
    assert named["icmfb_bias_sink"].width == pytest.approx(23.14 * 0.5e-6 / 10e-6, abs=0.005)
    assert named["icmfb_bias_sink"].length == 5.6
    diode = named["icmfb_bias_diode"].width
    assert named["icmfb_sense_tail"].width == pytest.approx(diode * found.sense / found.bias, abs=0.005)
    assert named["icmfb_amplifier_tail"].width == pytest.approx(2 * diode, abs=0.005)
    assert named["icmfb_output_source"].units == specification.icmfb_output_ratio
    assert capacitors[0].units == specification.icmfb_integrator_units


def test_a_missing_or_garbled_key_is_refused():
    document = tomllib.loads(SPEC.read_text())
    del document["icmfb"]["damping_margin"]
    with pytest.raises(spec.SpecificationError) as error:
        spec.from_document(document)
    assert error.value.key == "icmfb.damping_margin"
    document = tomllib.loads(SPEC.read_text())
    document["icmfb"]["bias"] = "0.5 V"
    with pytest.raises(spec.SpecificationError) as error:
        spec.from_document(document)
    assert error.value.key == "icmfb.bias"
