import math
from pathlib import Path

import pytest

from measure import model
from measure.spice_runs import MeasureError

CASES = Path(__file__).parent / "cases" / "model"


def read(name):
    return (CASES / name).read_text()


def core_lines(values):
    return "\n".join(f"core {t:g} {' '.join(str(v) for v in row)}" for t, row in values.items())


def bit_lines(rows):
    return "\n".join(f"bits {key} {' '.join(str(v) for v in row)}" for key, row in rows.items())


def test_known_block_runs():
    core, bits = model.parse_blocks(read("blocks_tt.log"))
    assert core[27.0] == pytest.approx([0.645549, 0.0544794, 0.487776, 0.803187])
    assert bits["5"] == pytest.approx([0.487776, 1.02687, 1.02067])
    trip, unit = model.parse_comparator(read("comparator_tt.log"))
    assert trip == pytest.approx([9.9805e-07, 0.178032, 0.845938])
    assert unit[70.0] == pytest.approx(102350)
    off, on = model.parse_dacs(read("dacs_tt.log"))
    parameters = model.fit(core, bits, off, on, trip, unit)
    assert parameters["MASTER_FIXED"] == pytest.approx(115.264, abs=1e-3)
    assert parameters["COPY_FIXED"] == pytest.approx(114.377, abs=1e-3)
    assert parameters["MASTER_BIT5"] == pytest.approx(32.100, abs=1e-3)
    assert parameters["DAC_BIT5"] == pytest.approx(31.990, abs=1e-3)
    assert parameters["V_PIN"] == pytest.approx(0.178032)
    assert parameters["CMP_OFFSET"] == pytest.approx(-1.7e-4, abs=1e-5)


def test_known_check():
    code, untrimmed, trimmed, points = model.parse_model(read("model_tt.log"))
    transistors = model.parse_held(read("held_tt.log"))
    assert code == 28
    assert untrimmed == pytest.approx(0.978437)
    assert trimmed == pytest.approx(0.999542)
    assert points[0.0] == pytest.approx(0.997882)
    assert model.agreement(transistors, points) == pytest.approx(100 * (1 - 0.997882 / 0.998085), rel=1e-3)


def test_quadratic_returns_its_coefficients():
    temperatures = (0.0, 27.0, 70.0)
    values = [2.0 * (1 + 1e-3 * (t - 27) + 4e-6 * (t - 27) ** 2) for t in temperatures]
    assert model.quadratic(temperatures, values) == pytest.approx((2.0, 1e-3, 4e-6))


def test_vbe_fit_returns_its_parameters():
    vg, vbe_ref, eta_less_one = 1.2, 0.65, 3.5
    temperatures = (0.0, 27.0, 70.0)
    vbe = []
    for celsius in temperatures:
        x = (celsius + 273.15) / model.T_REF
        vbe.append(vg * (1 - x) + vbe_ref * x - eta_less_one * model.thermal_voltage(celsius) * math.log(x))
    assert model.vbe_fit(temperatures, vbe) == pytest.approx([vg, vbe_ref, eta_less_one])


def test_fit_reads_units_against_the_core_current():
    core = {t: [0.65, 0.0535, 0.5, 0.8] for t in model.FIT_TEMPERATURES}
    rows = {"none": [0.5, 0.5 / 70 * 115, 0.5 / 70 * 114.5]}
    for bit in model.BITS:
        rows[str(bit)] = [0.5, 0.5 / 70 * (115 + 2 ** bit), 0.5 / 70 * (114.5 + 2 ** bit * 1.01)]
    parsed_core, parsed_bits = model.parse_blocks(core_lines(core) + "\n" + bit_lines(rows))
    trip = [0.99e-6, 0.2, 0.9]
    parameters = model.fit(parsed_core, parsed_bits, [0.0] * 6, [1e-7 * 2 ** bit for bit in model.BITS], trip,
                           {t: 1e5 for t in model.FIT_TEMPERATURES})
    assert parameters["MASTER_FIXED"] == pytest.approx(115)
    assert parameters["COPY_FIXED"] == pytest.approx(114.5)
    assert parameters["MASTER_BIT4"] == pytest.approx(16)
    assert parameters["COPY_BIT4"] == pytest.approx(16.16)
    assert parameters["DAC_BIT3"] == pytest.approx(8)
    assert parameters["CMP_OFFSET"] == pytest.approx(0.99 / 0.998 - 1)
    assert parameters["R_TC1"] == pytest.approx(0, abs=1e-12)


def test_trim_figures_of_exact_weights():
    parameters = {"MASTER_FIXED": 115.0, **{f"MASTER_BIT{bit}": 2.0 ** bit for bit in model.BITS}}
    figures = model.trim_figures(parameters)
    assert figures["range_low"] == pytest.approx(115 / 140)
    assert figures["range_high"] == pytest.approx(178 / 140)
    assert figures["step_max_pct"] == pytest.approx(100 / 115)
    parameters["MASTER_BIT5"] = 33.0
    assert model.trim_figures(parameters)["step_max_pct"] == pytest.approx(200 / 146)


@pytest.mark.parametrize("low, high, worst", [(0.99, 1.005, 1.0), (0.996, 1.02, 2.0)])
def test_agreement_takes_the_worst_either_sign(low, high, worst):
    transistors = dict.fromkeys(model.CHECK_TEMPERATURES, 1.0)
    points = dict.fromkeys(model.CHECK_TEMPERATURES, 1.0)
    points[0.0], points[70.0] = low, high
    assert model.agreement(transistors, points) == pytest.approx(worst)
    points[0.0], points[70.0] = high, low
    assert model.agreement(transistors, points) == pytest.approx(worst)


def test_missing_and_garbled_inputs_fail():
    text = read("blocks_tt.log")
    with pytest.raises(MeasureError, match="core"):
        model.parse_blocks(text.replace("core 70", "coreless 70"))
    with pytest.raises(MeasureError, match="unreadable"):
        model.parse_blocks(text.replace("bits 3 0.487776", "bits 3 0.48x776"))
    with pytest.raises(MeasureError, match="bit lines"):
        model.parse_blocks(text.replace("bits 4 ", "bitz 4 "))
    with pytest.raises(MeasureError, match="twice"):
        model.parse_blocks(text + "\ncore 27 0.6 0.05 0.48 0.8\n")
    with pytest.raises(MeasureError, match="not positive"):
        model.parse_blocks(text.replace("bits 2 0.487776 0.831367", "bits 2 0.487776 -0.831367"))
    with pytest.raises(MeasureError, match="cmp_trip"):
        model.parse_comparator(read("comparator_tt.log").replace("cmp_trip", "cmp_tri"))
    with pytest.raises(MeasureError, match="unit"):
        model.parse_comparator(read("comparator_tt.log").replace("unit 0 ", "unit 5 "))
    with pytest.raises(MeasureError, match="dac_on"):
        model.parse_dacs(read("dacs_tt.log").replace("dac_on", "dac_of"))
    with pytest.raises(MeasureError, match="raise"):
        model.parse_dacs("dac_off 1 1 1 1 1 1\ndac_on 2 2 2 2 2 0.5\n")
    with pytest.raises(MeasureError, match="held"):
        model.parse_held(read("held_tt.log").replace("held 40", "held 45"))
    with pytest.raises(MeasureError, match="codes"):
        model.parse_model(read("model_tt.log").replace("model_code 28", ""))
    with pytest.raises(MeasureError, match="model_trimmed"):
        model.parse_model(read("model_tt.log").replace("model_trimmed", "model_trim"))
    with pytest.raises(MeasureError, match="not a trim code"):
        model.parse_model(read("model_tt.log").replace("model_code 28", "model_code 64"))
    with pytest.raises(MeasureError, match="temperatures differ"):
        model.agreement({0.0: 1.0}, {10.0: 1.0})
    with pytest.raises(MeasureError, match="not positive"):
        model.agreement({0.0: 0.0}, {0.0: 1.0})
