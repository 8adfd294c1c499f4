import cmath
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from gigdrive import predict, sizes

MODEL_FILES = ("cornerHBT.lib", "sg13g2_hbt_mod.lib", "cornerRES.lib", "resistors_mod.lib", "cornerCAP.lib",
               "capacitors_mod.lib")
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
SLOW_COLD = {"name": "slow_cold", "process": "ss", "hbt": "wcs", "res": "wcs", "cap": "wcs", "vdd": 1.14, "temp": -40}
FAST_HOT = {"name": "fast_hot", "process": "ff", "hbt": "bcs", "res": "bcs", "cap": "bcs", "vdd": 1.26, "temp": 85}
VT_27 = 0.025864925786


@pytest.fixture(scope="module")
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's model cards cannot be read")
    return Path(root)


@pytest.fixture(scope="module")
def design():
    return sizes.load()


@pytest.fixture
def kit_copy(kit_root, tmp_path):
    folder = tmp_path / "kit" / predict.MODELS
    folder.mkdir(parents=True)
    for name in MODEL_FILES:
        shutil.copy(kit_root / predict.MODELS / name, folder / name)
    return tmp_path / "kit", folder


def corner(base, **changes):
    return dict(base, **changes)


def edit(path, old, new):
    # only the first match changes, which in the HBT file is npn13G2's card
    text = path.read_bytes().decode("latin-1")
    assert old in text, old
    path.write_bytes(text.replace(old, new, 1).encode("latin-1"))


def refused(call, *words):
    with pytest.raises(predict.PredictError) as caught:
        call()
    message = str(caught.value)
    assert "\n" not in message
    for word in words:
        assert str(word) in message, message
    return message


# equations against hand calculations

def test_ptat_current_at_tt(kit_root, design):
    # rsil 0.5 um by 36 um at 7.0 ohm/sq on 0.52 um, two 9 ohm contacts, two segments in series
    resistance = predict.Kit(kit_root, TT).resistors.value("rsil", 0.5, 36.0) * 2
    assert resistance == pytest.approx(1005.2308, rel=1e-6)

    # 1.018 * 25.8649 mV * ln 8 / 1005.23 ohm
    assert predict.ptat_current(VT_27, 1.018, 8, resistance) == pytest.approx(54.4678e-6, rel=1e-5)

    # the corrections for re, base currents and heating stay within 2 %
    found = predict.bias(design, TT, kit_root)
    assert found.iptat == pytest.approx(54.4678e-6, rel=0.02)
    assert found.iref == pytest.approx(7.5 * found.iptat, rel=1e-12)
    assert found.icc == pytest.approx(found.iq1 + found.iref + 2.125 * found.iptat, rel=1e-12)


def test_mirror_equations_at_tt(kit_root, design):
    point = predict.solve_bias(design, predict.Kit(kit_root, TT))
    q1, q_ref = point.q1, point.q_ref

    # IREF feeds q_ref's three collectors and bases and Q1's twenty bases
    assert 3 * (q_ref.ic + q_ref.ib) + 20 * q1.ib == pytest.approx(point.bias.iref, rel=1e-9)
    assert point.bias.iq1 == pytest.approx(20 * q1.ic)

    # r_ballast 138.37 ohm and r_series 56.38 ohm carry Q1's base current
    assert point.vref - 20 * q1.ib * (138.37 + 56.38) == pytest.approx(q1.vbe, abs=2e-6)

    # r_ref_base, 260 ohm/sq * 8 / 0.512 plus 140 ohm of contacts, carries q_ref's
    assert point.vref - 3 * q_ref.ib * 4202.5 == pytest.approx(q_ref.vbe, abs=2e-6)

    # Q1 sits at VCC and heats more than q_ref, whose collector is at REF
    assert q1.vce == 1.2
    assert q_ref.vce == point.vref
    assert q1.temperature > q_ref.temperature > 27.0


def test_thermal_voltage():
    assert predict.thermal_voltage(27) == pytest.approx(VT_27, rel=1e-9)


def test_transconductance_at_one_milliampere():
    # 1 mA / (1.018 * 25.8649 mV)
    assert predict.transconductance(1e-3, 1.018, VT_27) == pytest.approx(37.9788e-3, rel=1e-5)

    # with IKF 4.5 mA: qb = 1.2222, gm = 1 mA * (1.2222 / 26.3305 mV) / 1.4444
    assert predict.transconductance(1e-3, 1.018, VT_27, 4.5e-3) == pytest.approx(32.1359e-3, rel=1e-5)


def test_transconductance_of_one_q1_instance(kit_root):
    card = predict.Kit(kit_root, TT).hbt.card(2)
    point = predict.operating(card, 250e-6, 1.2, 27.0, heating=False)
    assert card.nominal["ikf"] == pytest.approx(4.5e-3)
    assert card.nominal["is"] == pytest.approx(2.405e-17)

    # 250 uA with IKF 4.5 mA and q1 near 1.17 from VER, within 1 %
    knee = 250e-6 / 4.5e-3
    expected = 250e-6 * (point.qb / (1.018 * VT_27)) / (point.qb + knee)
    assert 1.15 < point.qb - knee < 1.2
    assert point.gm == pytest.approx(expected, rel=0.01)


def test_junction_capacitance_forward_and_reverse():
    # past fc * pe: 0.2^-1.12 * (0.2 + 0.12 * (0.86 - 0.736) / 0.92)
    assert predict.depletion(0.86, 0.92, 0.12, 0.8)[1] == pytest.approx(1.311142, rel=1e-6)

    # reverse: (1 + 0.34 / 0.558)^-0.12
    assert predict.depletion(-0.34, 0.558, 0.12, 0.8)[1] == pytest.approx(0.944502, rel=1e-6)


def test_rsil_temperature_coefficient(kit_root):
    # body 484.615 and contacts 18 ohm, both times 1 + 58 * (3100e-6 + 58 * 0.3e-6)
    hot = predict.Kit(kit_root, corner(TT, temp=85)).resistors.value("rsil", 0.5, 36.0)
    assert hot == pytest.approx(593.4929, rel=1e-6)


def test_rppd_and_cmim_at_tt(kit_root):
    kit = predict.Kit(kit_root, TT)

    # 260 ohm/sq * 7.5 / 2.012 plus two 17.5 ohm contacts
    assert kit.resistors.value("rppd", 2.0, 7.5) == pytest.approx(1004.1849, rel=1e-6)

    # 1.5 fF/um^2 * 3600 um^2 plus 0.04 fF/um on 240 um
    resistance, capacitance = kit.capacitors.element(60.0, 60.0)
    assert capacitance == pytest.approx(5.4096e-12, rel=1e-9)
    assert resistance == pytest.approx(0.055)


def test_one_rc_pole():
    # 50 ohm in series, 1 pF across port 2: tau = 1 pF * 50 * 100 / 150 ohm, fp = 4.7746 GHz
    network = predict.Network(np.array([4.774648e9]), ("RFIN", "RFOUT"))
    network.admittance("RFIN", "RFOUT", 1 / 50)
    network.capacitance("RFOUT", None, 1e-12)
    s21 = predict.s_from_y(network.two_port())[0, 1, 0]
    assert abs(s21) == pytest.approx(2 / 3 / math.sqrt(2), rel=1e-6)
    assert math.degrees(cmath.phase(s21)) == pytest.approx(-45.0, abs=1e-4)


def test_series_resistor_two_port():
    # S21 = 2 Z0 / (2 Z0 + R) and S11 = R / (2 Z0 + R), R = 100 ohm through an internal node
    network = predict.Network(np.array([1e9, 2e9]), ("RFIN", "RFOUT"))
    network.admittance("RFIN", "MIDDLE", 1 / 60)
    network.admittance("MIDDLE", "RFOUT", 1 / 40)
    s = predict.s_from_y(network.two_port())
    assert s.shape == (2, 2, 2)
    assert np.allclose(s[:, 1, 0], 0.5)
    assert np.allclose(s[:, 0, 1], 0.5)
    assert np.allclose(s[:, 0, 0], 0.5)
    assert np.allclose(s[:, 1, 1], 0.5)


def test_transconductance_inverts():
    # gpi 10 mS at port 1, gm 0.1 S into port 2: S21 = -2 gm Z0 / (1 + gpi Z0) = -6.667
    network = predict.Network(np.array([1e9]), ("RFIN", "RFOUT"))
    network.admittance("RFIN", None, 0.01)
    network.transconductance("RFOUT", None, "RFIN", None, 0.1)
    s = predict.s_from_y(network.two_port())[0]
    assert s[1, 0] == pytest.approx(-20 / 3)
    assert s[0, 0] == pytest.approx(1 / 3)
    assert s[0, 1] == pytest.approx(0)
    assert s[1, 1] == pytest.approx(1)


# corner factors

def test_rsil_worst_and_best_case(kit_root):
    # 7.98 and 6.02 ohm/sq on 36 / 0.52 squares, plus 18 ohm of contacts
    worst = predict.Kit(kit_root, corner(TT, res="wcs")).resistors.value("rsil", 0.5, 36.0)
    best = predict.Kit(kit_root, corner(TT, res="bcs")).resistors.value("rsil", 0.5, 36.0)
    assert worst == pytest.approx(570.4615, rel=1e-6)
    assert best == pytest.approx(434.7692, rel=1e-6)


def test_cmim_worst_and_best_case(kit_root):
    worst = predict.Kit(kit_root, corner(TT, cap="wcs")).capacitors.value(60.0, 60.0)
    best = predict.Kit(kit_root, corner(TT, cap="bcs")).capacitors.value(60.0, 60.0)
    assert worst == pytest.approx(5.9496e-12, rel=1e-9)
    assert best == pytest.approx(4.8696e-12, rel=1e-9)


def test_hbt_worst_and_best_case(kit_root):
    # vbic_is 0.74 at wcs and 1.26 at bcs on 4.81e-17 * Nx / 4
    worst = predict.Kit(kit_root, corner(TT, hbt="wcs")).hbt.card(2).nominal
    best = predict.Kit(kit_root, corner(TT, hbt="bcs")).hbt.card(2).nominal
    assert worst["is"] == pytest.approx(4.81e-17 * 0.5 * 0.74)
    assert best["is"] == pytest.approx(4.81e-17 * 0.5 * 1.26)
    assert worst["tf"] == pytest.approx(2.08e-13 * 1.11)
    assert best["tf"] == pytest.approx(2.08e-13 * 0.89)


def test_ptat_current_against_resistor_case(kit_root, design):
    # the reference current falls as rsil rises, at one temperature
    worst = predict.bias(design, corner(TT, res="wcs"), kit_root).iptat
    best = predict.bias(design, corner(TT, res="bcs"), kit_root).iptat
    assert worst == pytest.approx(predict.bias(design, TT, kit_root).iptat * 502.6154 / 570.4615, rel=0.02)
    assert best == pytest.approx(predict.bias(design, TT, kit_root).iptat * 502.6154 / 434.7692, rel=0.02)


def test_chip_s_shape(kit_root, design):
    frequency = np.array([0.1e9, 1.9e9, 10e9])
    for case in (TT, SLOW_COLD, FAST_HOT):
        s = predict.chip_s(design, case, kit_root, frequency)
        assert s.shape == (3, 2, 2)
        assert np.all(np.isfinite(s))


# bad input

def test_kit_root_without_the_kit(tmp_path, design):
    root = tmp_path / "nokit"
    root.mkdir()
    refused(lambda: predict.bias(design, TT, root), root, "ihp-sg13g2")


def test_missing_model_file(kit_copy, design):
    root, folder = kit_copy
    (folder / "sg13g2_hbt_mod.lib").unlink()
    refused(lambda: predict.bias(design, TT, root), folder / "sg13g2_hbt_mod.lib", "cannot read")


def test_card_without_transit_time(kit_copy, design):
    root, folder = kit_copy
    edit(folder / "sg13g2_hbt_mod.lib", "+ tf = '2.08E-13*vbic_tf*((temper+273)/300)**0.7'\n+ qtf", "+ qtf")
    refused(lambda: predict.bias(design, TT, root), folder / "sg13g2_hbt_mod.lib", "npn13G2", "tf")


def test_resistor_card_without_sheet_resistance(kit_copy, design):
    root, folder = kit_copy
    edit(folder / "resistors_mod.lib", ".model rmod_rsil r3_cmc\n+rsh=rsh_rsil\n", ".model rmod_rsil r3_cmc\n")
    refused(lambda: predict.bias(design, TT, root), folder / "resistors_mod.lib", "rmod_rsil", "rsh")


def test_garbled_saturation_current(kit_copy, design):
    root, folder = kit_copy
    card = folder / "sg13g2_hbt_mod.lib"
    line = card.read_bytes().decode("latin-1").splitlines().index("+ is = '4.81E-17*(Nx*0.25)*vbic_is'") + 1
    edit(card, "+ is = '4.81E-17*(Nx*0.25)*vbic_is'\n", "+ is = '4.81E-17*(Nx*'\n")
    refused(lambda: predict.bias(design, TT, root), f"{card}, line {line}: parameter is ")


def test_corner_case_the_kit_lacks(kit_root, design):
    path = kit_root / predict.MODELS / "cornerHBT.lib"
    refused(lambda: predict.bias(design, corner(TT, hbt="fast"), kit_root), path, "hbt_fast", "hbt")


def test_kit_without_a_corner_section(kit_copy, design):
    root, folder = kit_copy
    edit(folder / "cornerCAP.lib", ".LIB cap_wcs\n", ".LIB cap_worst\n")
    refused(lambda: predict.chip_s(design, SLOW_COLD, root, [1.9e9]), folder / "cornerCAP.lib", "cap_wcs", "cap")


def test_smoothed_junction_just_past_zero(kit_copy, design):
    root, folder = kit_copy
    edit(folder / "sg13g2_hbt_mod.lib", "+ aje = -0.50\n", "+ aje = 0.01\n")
    refused(lambda: predict.bias(design, TT, root), folder / "sg13g2_hbt_mod.lib", "aje")


def test_smoothed_junction_at_zero(kit_copy, design):
    root, folder = kit_copy
    edit(folder / "sg13g2_hbt_mod.lib", "+ aje = -0.50\n", "+ aje = 0\n")
    assert predict.bias(design, TT, root).iq1 > 0


@pytest.mark.parametrize("field, value", [("vdd", 0.0), ("vdd", None), ("temp", -273.15), ("temp", "hot"),
                                          ("process", "typ"), ("name", "")])
def test_bad_corner(kit_root, design, field, value):
    case = corner(TT, **{field: value}) if value is not None else {key: item for key, item in TT.items() if key != field}
    refused(lambda: predict.bias(design, case, kit_root), "corner", field)


def test_corner_that_is_not_a_table(kit_root, design):
    refused(lambda: predict.bias(design, "tt", kit_root), "corner")


def test_sizes_without_a_field(kit_root, design):
    broken = {device: dict(fields) for device, fields in design.items()}
    del broken["r_ptat"]["segments"]
    refused(lambda: predict.bias(broken, TT, kit_root), "sizes", "[r_ptat] segments")


@pytest.mark.parametrize("frequency", [[0.0, 1e9], [-1e9], [float("nan")], [], "fast"])
def test_bad_frequencies(kit_root, design, frequency):
    refused(lambda: predict.chip_s(design, TT, kit_root, frequency), "frequency_hz")
