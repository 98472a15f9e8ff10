"""Records of the LNA model"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.compression import emf_amplitude  # noqa: E402
from measure.decks import command_deck  # noqa: E402
from measure.records import MeasureError, write_record  # noqa: E402
from model import fit, records  # noqa: E402

CARD_TEXT = fit.model_card(fit.Parameters(rin=90.0, gain=11.0, g3=-7.2), fit.Parameters(rin=75.0, gain=2.4, g3=-1.5))
CARD = " ".join(line.lstrip("+ ") for line in CARD_TEXT.splitlines() if not line.startswith("*"))


class Stub:
    name = "tt"
    folder = Path("bench/tt")
    card = CARD


def compression_record(folder, pin_dbm, shape):
    """One 500 MHz level through a matched input, so that the pins see half the source's open-circuit voltage."""
    time = np.arange(0, 200e-9 + 1e-13, 20e-12)
    amplitude = emf_amplitude(pin_dbm) / 2
    vin = amplitude * np.cos(2 * math.pi * records.COMPRESSION_HZ * time)
    folder.mkdir(parents=True, exist_ok=True)
    write_record(folder / "record_compression.txt", "time", time, {"vin": vin, "vout": shape(vin)})


def p1db_of(tmp_path, levels, shape):
    measured = []
    for pin_dbm in levels:
        folder = records.level_folder(tmp_path, pin_dbm)
        compression_record(folder, pin_dbm, shape)
        row, level = records.level_row(pin_dbm, folder)
        assert row["status"] == "ok", row
        measured.append(level)
    return records.p1db_row(measured)


def tanh_p1db_dbm(vsat):
    """Available power where the tanh's fundamental has fallen 1 dB, by bisection on its describing function."""
    angle = (np.arange(20000) + 0.5) * 2 * math.pi / 20000

    def drop_db(pin_dbm):
        amplitude = emf_amplitude(pin_dbm) / 2
        fundamental = 2 * np.mean(vsat * np.tanh(amplitude * np.cos(angle) / vsat) * np.cos(angle))
        return -20 * math.log10(fundamental / amplitude)

    low, high = -40.0, 20.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if drop_db(middle) < 1 else (low, middle)
    return (low + high) / 2


def test_cubic_of_known_p1db_is_found(tmp_path):
    # Pins at half the open-circuit amplitude: 1 + 3/4 a3 A^2 = 10^(-1/20) at -8 dBm
    known_dbm = -8.0
    pin_squared = (emf_amplitude(known_dbm) / 2) ** 2
    a3 = -(1 - 10 ** (-1 / 20)) * 4 / (3 * pin_squared)
    row, p1db = p1db_of(tmp_path, range(-40, 1), lambda vin: 10 * (vin + a3 * vin**3))
    print(f"cubic: P1dB {p1db:.4f} dBm against {known_dbm} dBm")
    assert row["status"] == "ok"
    assert p1db == pytest.approx(known_dbm, abs=0.1)


def test_tanh_of_known_p1db_is_found_at_the_transistor_levels(tmp_path):
    vsat = 0.2
    known_dbm = tanh_p1db_dbm(vsat)
    _, p1db = p1db_of(tmp_path, records.TRANSISTOR_LEVELS_DBM, lambda vin: 10 * vsat * np.tanh(vin / vsat))
    print(f"tanh: P1dB {p1db:.4f} dBm against {known_dbm:.4f} dBm")
    assert -12 < known_dbm < -4
    assert p1db == pytest.approx(known_dbm, abs=0.1)


def test_expansion_has_no_1db_point(tmp_path):
    row, p1db = p1db_of(tmp_path, range(-40, 1, 5), lambda vin: 10 * (vin + 4 * vin**3))
    print(f"expansion: {row['status']}")
    assert p1db is None
    assert row["status"].startswith("failed: no 1 dB point inside the sweep")


def test_source_amplitude_of_a_known_power():
    # 1 mW into a matched 100 Ohm load is 0.447 V peak, half the open-circuit amplitude
    assert emf_amplitude(0) == pytest.approx(2 * math.sqrt(2 * 1e-3 * 100), rel=1e-12)
    assert emf_amplitude(-30) == pytest.approx(0.0282843, rel=1e-5)


def test_gains_of_a_level():
    # A matched input makes both gains equal; a 50 Ohm input makes the pins a third of the source
    level = records.Compression(-20, emf_amplitude(-20) / 2, 1.0)
    assert level.source_gain_db == pytest.approx(level.gain_db, abs=1e-9)
    level = records.Compression(-20, emf_amplitude(-20) / 3, 1.0)
    assert level.gain_db - level.source_gain_db == pytest.approx(20 * math.log10(1.5), abs=1e-9)


def test_two_tone_of_known_iip3_at_900_mhz(tmp_path):
    # A cubic's IM3 meets the fundamental where 3/4 |a3| A^2 = 1 at the pins
    a3 = -6.0
    time = np.arange(0, 300e-9 + 1e-13, 10e-12)
    amplitude = emf_amplitude(records.TONE_DBM) / 2
    vin = amplitude * sum(np.cos(2 * math.pi * tone * time) for tone in (900e6, 910e6))
    write_record(tmp_path / "record_twotone.txt", "time", time, {"vout": 10 * (vin + a3 * vin**3)})
    known_dbm = 10 * math.log10(4 / (3 * abs(a3)) / (2 * records.SOURCE_OHM) / 1e-3)
    row = records.pair_row(900e6, tmp_path)
    print(f"two-tone: IIP3 {row['iip3_dbm']} dBm against {known_dbm:.4f} dBm")
    assert row["status"] == "ok"
    assert (row["f1_mhz"], row["f2_mhz"]) == ("900", "910")
    assert float(row["iip3_dbm"]) == pytest.approx(known_dbm, abs=0.05)


def write_sweep(folder, zin=50.0, shift=1.0):
    frequency = np.logspace(7, 9.5, 51)
    write_record(folder / "record_ac.txt", "frequency", frequency,
                 {"gain": np.full(51, 10 + 0j), "zin": np.full(51, zin + 0j)})
    write_record(folder / "record_noise.txt", "frequency", frequency * shift, {"nf_db": np.full(51, 3.5)})


def test_sweep_of_known_gain_and_match(tmp_path):
    write_sweep(tmp_path)
    sweep = records.measure_sweep(tmp_path)
    assert sweep.gain_db == pytest.approx(np.full(51, 20.0))
    assert sweep.s11_db == pytest.approx(np.full(51, 20 * math.log10(1 / 3)))
    assert sweep.nf_db == pytest.approx(np.full(51, 3.5))


def test_missing_or_garbled_records_fail(tmp_path):
    write_sweep(tmp_path, shift=1.01)
    with pytest.raises(MeasureError, match="not on the same frequencies"):
        records.measure_sweep(tmp_path)

    write_sweep(tmp_path)
    path = tmp_path / "record_ac.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        records.measure_sweep(tmp_path)

    write_sweep(tmp_path)
    (tmp_path / "record_noise.txt").unlink()
    with pytest.raises(MeasureError, match="missing file"):
        records.measure_sweep(tmp_path)
    with pytest.raises(MeasureError, match="missing file"):
        records.measure_pair(tmp_path, 900e6)
    with pytest.raises(MeasureError, match="missing file"):
        records.measure_compression(tmp_path, -20)


def test_missing_or_garbled_card_fails(tmp_path):
    path = tmp_path / "model_card.spice"
    with pytest.raises(MeasureError, match="missing file"):
        records.read_card(path)
    path.write_text(CARD_TEXT)
    assert records.read_card(path) == CARD
    assert CARD.startswith(".model lna_fit lna rin={lg ? 7.500000e+01 : 9.000000e+01} cin=")
    path.write_text(CARD_TEXT.replace("2.400000e+00 : 1.100000e+01", "2.400000e+00 : 1.1x0000e+01"))
    with pytest.raises(MeasureError, match="does not hold two numbers"):
        records.read_card(path)
    path.write_text(CARD_TEXT.replace("lna_fit lna", "lna_fit bsim4"))
    with pytest.raises(MeasureError, match="does not begin with a '.model NAME lna' line"):
        records.read_card(path)

    # A card with the high-gain set alone, as an older fit wrote it, must fail
    path.write_text(".model lna_fit lna rin=9.0e+01 cin=1.1e-12 gain=1.1e+01 g3=-7.2e+00\n")
    with pytest.raises(MeasureError, match="model_card.spice"):
        records.read_card(path)


def test_records_name_their_mode_and_points(tmp_path):
    lines = records.comments("title", Stub(), "note", mode=fit.LOW_GAIN)
    print("\n".join(lines[:4]))
    assert lines[:2] == ["title", "mode: low gain, lg=1"]
    assert lines[2].startswith("low gain (lg=1) fitted:")
    assert "-20 dBm a tone" in lines[2] and "-8 and -2 dBm" in lines[2]
    assert lines[3].startswith("low gain (lg=1) held out:") and "the -12 dBm tone" in lines[3]
    assert lines[-1] == "note"
    assert records.comments("title", Stub())[1] == "mode: high gain, lg=0"
    assert records.record_path(tmp_path, "sweep", "tt", fit.HIGH_GAIN) == tmp_path / "sweep_tt.csv"
    assert records.record_path(tmp_path, "iip3", "ss_hot", fit.LOW_GAIN) == tmp_path / "lg_iip3_ss_hot.csv"
    assert records.MODE_CHOICES["both"] == (fit.HIGH_GAIN, fit.LOW_GAIN)


def test_low_gain_pair_reads_at_its_own_level(tmp_path):
    # The same record read at -20 dBm a tone gives an IIP3 10 dB above the one read at -30 dBm
    time = np.arange(0, 300e-9 + 1e-13, 10e-12)
    vin = 0.01 * sum(np.cos(2 * math.pi * tone * time) for tone in (900e6, 910e6))
    write_record(tmp_path / "record_twotone.txt", "time", time, {"vout": vin - 5 * vin**3})
    high = records.pair_row(900e6, tmp_path)
    low = records.pair_row(900e6, tmp_path, pin_dbm=fit.LOW_GAIN.two_tone_dbm)
    assert (high["pin_dbm"], low["pin_dbm"]) == ("-30", "-20")
    assert float(low["iip3_dbm"]) - float(high["iip3_dbm"]) == pytest.approx(10, abs=1e-6)


def test_failed_points_are_failed_rows(tmp_path):
    # Good, linear and unsimulated pairs
    time = np.arange(0, 300e-9 + 1e-13, 10e-12)
    vin = 0.01 * sum(np.cos(2 * math.pi * tone * time) for tone in (500e6, 510e6))
    for name, vout in (("good", vin - 5 * vin**3), ("linear", vin)):
        (tmp_path / name).mkdir()
        write_record(tmp_path / name / "record_twotone.txt", "time", time, {"vout": vout})
    rows = [records.pair_row(500e6, tmp_path / "good"), records.pair_row(500e6, tmp_path / "linear"),
            records.pair_row(500e6, tmp_path / "none", "ngspice failed on record_twotone.sp")]
    path = tmp_path / "iip3_tt.csv"
    records.write_csv(path, records.comments("test", Stub()), records.PAIR_FIELDS, rows)

    card, read = records.read_csv(path, records.PAIR_FIELDS)
    print("\n".join(row["status"] for row in read))
    assert card == CARD
    assert len(read) == 3
    assert read[0]["status"] == "ok"
    assert read[1]["status"].startswith("failed: IM3 at -30 dBm") and "numerical floor" in read[1]["status"]
    assert read[2]["status"] == "failed: ngspice failed on record_twotone.sp"
    assert len(records.failed(read)) == 2

    # A failed sweep is one failed row
    assert records.sweep_rows(None, "ngspice failed on record_sweep.sp") == [
        {"status": "failed: ngspice failed on record_sweep.sp"}]


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "sweep_tt.csv"
    rows = [{"frequency_mhz": "100", "gain_db": "20", "s11_db": "-12", "nf_db": "3.8", "status": "ok"}]
    records.write_csv(path, records.comments("test", Stub()), records.SWEEP_FIELDS, rows)
    assert records.read_csv(path, records.SWEEP_FIELDS)[1] == rows

    path.write_text(path.read_text() + "200,20\n")
    with pytest.raises(MeasureError, match="does not hold 5 columns"):
        records.read_csv(path, records.SWEEP_FIELDS)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("# card:")))
    with pytest.raises(MeasureError, match="'# card:' lines"):
        records.read_csv(path, records.SWEEP_FIELDS)
    with pytest.raises(MeasureError, match="missing file"):
        records.read_csv(tmp_path / "none.csv", records.SWEEP_FIELDS)


@pytest.mark.parametrize("name, values", [
    ("record_sweep.sp", {"lg": 1}),
    ("record_twotone.sp", {"lg": 1, "ptone": -20, "ftone": 900e6}),
    ("record_compression.sp", {"lg": 0, "ptone": -12, "ftone": 500e6}),
    ("block_compression.sp", {"lg": 1, "mild": -8, "deep": -2, "held": -12}),
    ("block_twotone.sp", {"lg": 1, "ptone": -20}),
])
def test_decks_take_the_cells_and_their_point(name, values):
    text = command_deck(ROOT / "model" / name, "title", "header.spice", ["card.spice", "top.spice"], "lna.osdi")
    text = records.set_parameters(text, values)
    assert text.startswith("title\n.control\npre_osdi lna.osdi\n.endc\n.include header.spice\n")
    assert ".include card.spice\n.include top.spice\n" in text
    assert "set num_threads=1" in text
    for parameter, value in values.items():
        assert f".param {parameter}={value:.10g}\n" in text
    with pytest.raises(MeasureError, match="0 '.param spacing=' lines"):
        records.set_parameters(text.replace(".param spacing", "* spacing"), {"spacing": 1})
