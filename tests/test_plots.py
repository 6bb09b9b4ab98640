import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from trimlna import measure, plots

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KNOWN_S2P = CASES / "plots_known.s2p"
KNOWN_GAIN = CASES / "plots_gain.txt"
KNOWN_MODEL = CASES / "model.csv"


def write(path, text):
    path.write_text(text)
    return path


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def run_folder(tmp_path, bench, names, cells=("lna_core", "dac_id4"), suffix=".spice"):
    out = tmp_path / f"trimlna.sim.{bench}"
    for name in names:
        (out / "spec" / bench / name).mkdir(parents=True)
    (out / "netlists").mkdir(parents=True)
    for cell in cells:
        (out / "netlists" / f"{cell}{suffix}").write_text("")
    return out


# wrdata curves

def test_curve_reads_known_values():
    f, gain = plots.read_curve(KNOWN_GAIN, "frequency", "gain_db")
    assert f == pytest.approx([0.4e9, 1e9, 2e9, 3e9])
    assert gain == pytest.approx([13.0, 12.5, 11.75, 11.0])


def test_curve_keeps_the_scale_and_the_vector_apart():
    f, gain = plots.read_curve(KNOWN_GAIN, "frequency", "gain_db")
    assert gain.min() == pytest.approx(11.0)
    assert f[np.argmin(gain)] == pytest.approx(3e9)


def test_curve_rejects_another_vector():
    with pytest.raises(ValueError, match="header"):
        plots.read_curve(KNOWN_GAIN, "frequency", "nf_curve_db")


@pytest.mark.parametrize("text", [
    "",
    "frequency gain_db\n",
    "frequency gain_db\n4e8 13\n",
    "frequency gain_db\n4e8 13\n1e9 twelve\n",
    "frequency gain_db\n4e8 13\n1e9 12 0\n",
    "frequency gain_db\n4e8 13\n1e9 nan\n",
    "frequency gain_db\n1e9 13\n4e8 12\n",
    "time gain_db\n4e8 13\n1e9 12\n",
])
def test_curve_rejects_garbled_files(tmp_path, text):
    with pytest.raises(ValueError):
        plots.read_curve(write(tmp_path / "gain.txt", text), "frequency", "gain_db")


def test_curve_rejects_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        plots.read_curve(tmp_path / "gain.txt", "frequency", "gain_db")


# Touchstone: S11 and K

def test_s11_of_known_network():
    f, s11 = plots.s11_db(measure.read_touchstone(KNOWN_S2P))
    assert f == pytest.approx([1e9, 2e9])

    # |S11| of 0.5 is -6.02 dB; 10 log10 would give -3.01
    assert s11 == pytest.approx([20 * np.log10(0.5), -20.0])


def test_k_of_known_network():
    f, k = plots.rollett_k(measure.read_touchstone(KNOWN_S2P))
    assert f == pytest.approx([1e9, 2e9])

    # 1.65625 and 2.105 by hand; with the sign of |delta|^2 swapped they would be 1.64375 and 1.855
    assert k == pytest.approx([1.65625, 2.105])


def test_k_agrees_with_scikit_rf():
    rng = np.random.default_rng(7)
    f = np.linspace(1e8, 1e10, 25)
    s = 0.6 * (rng.standard_normal((f.size, 2, 2)) + 1j * rng.standard_normal((f.size, 2, 2)))
    network = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=50)
    assert plots.rollett_k(network)[1] == pytest.approx(network.stability)


def test_k_of_a_one_way_network_is_undefined():
    f = np.array([1e9, 2e9])
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 1, 0] = 2.0
    network = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=50)
    with pytest.raises(ValueError, match="zero"):
        plots.rollett_k(network)


# Bands and points

def test_band_keeps_the_ends():
    f = np.linspace(1e7, 3e10, 300)
    kept, values = plots.band(f, 2 * f, 1e7, 2e10)
    assert kept[0] == pytest.approx(1e7)
    assert kept[-1] <= 2e10 * (1 + 1e-6)
    assert values == pytest.approx(2 * kept)


def test_band_rejects_a_short_curve():
    f = np.linspace(0.4e9, 2.5e9, 10)
    with pytest.raises(ValueError, match="cover"):
        plots.band(f, f, 0.4e9, 3e9)


def test_value_at_one_gigahertz():
    f = np.linspace(0.4e9, 3e9, 14)
    nf = np.arange(14.0)
    assert plots.value_at(f, nf, 1e9) == 3.0
    with pytest.raises(ValueError):
        plots.value_at(f, nf, 1.1e9)


# values.csv and run folders

VALUES = """row,where,value,unit,netlist
stability,tt code=0.0,1.2996,,schematic
stability,tt code=31.0,1.6642,,schematic
iip3,tt pin=-35.0,1.25,dBm,schematic
iip3,tt pin=-30.0,0.70,dBm,schematic
nf,ss_hot,4.18,dB,schematic
"""


def test_values_by_corner_and_parameter(tmp_path):
    path = write(tmp_path / "values.csv", VALUES)
    assert plots.pick(plots.read_values(path, "stability"), "tt", code=31) == pytest.approx(1.6642)
    assert plots.pick(plots.read_values(path, "iip3"), "tt", pin=-35) == pytest.approx(1.25)
    assert plots.pick(plots.read_values(path, "nf"), "ss_hot") == pytest.approx(4.18)


def test_values_reject_missing_rows_and_garbled_numbers(tmp_path):
    path = write(tmp_path / "values.csv", VALUES)
    with pytest.raises(ValueError):
        plots.read_values(path, "gain")
    with pytest.raises(ValueError):
        plots.pick(plots.read_values(path, "iip3"), "tt", pin=-20)
    with pytest.raises(ValueError):
        plots.pick(plots.read_values(path, "nf"), "ss")
    with pytest.raises(ValueError):
        plots.read_values(write(tmp_path / "bad.csv", VALUES.replace("0.70", "n/a")), "iip3")
    with pytest.raises(ValueError):
        plots.read_values(tmp_path / "none.csv", "iip3")


def test_run_folders_by_corner_and_parameter(tmp_path):
    out = run_folder(tmp_path, "stability", ["ss_hot_code_0.0", "ss_hot_code_31.0", "tt_code_0.0"])
    assert plots.find_run(out, "stability", "ss_hot", code=31).name == "ss_hot_code_31.0"
    assert plots.find_run(out, "stability", "tt", code=0).name == "tt_code_0.0"
    with pytest.raises(ValueError):
        plots.find_run(out, "stability", "ss", code=0)
    with pytest.raises(ValueError):
        plots.find_run(out, "stability", "tt", code=31)
    with pytest.raises(ValueError):
        plots.find_run(out, "ac", "tt")


def test_view_from_the_netlists(tmp_path):
    assert plots.run_view(run_folder(tmp_path / "a", "ac", ["tt"])) == "extracted"
    assert plots.run_view(run_folder(tmp_path / "b", "ac", ["tt"], suffix=".schematic.spice")) == "schematic"
    with pytest.raises(ValueError):
        plots.run_view(run_folder(tmp_path / "c", "ac", ["tt"], cells=("lna_core",)))


def test_agreement_catches_a_factor_of_two():
    plots.agree("gain", 10.931, 10.93139)
    with pytest.raises(ValueError):
        plots.agree("gain", 2 * 10.93139, 10.93139)


def test_limits_from_the_locked_rows():
    assert plots.limit("gain") == ("min", 10.0)
    assert plots.limit("s11") == ("max", -8.0)
    with pytest.raises(ValueError):
        plots.limit("no_such_row")


# model.csv

def test_model_csv_reads_known_values():
    codes, model, transistor = plots.read_model_csv(KNOWN_MODEL)
    assert list(codes) == [0, 4, 8, 12, 15, 16, 20, 24, 28, 31]
    assert model[4] == pytest.approx(0.6)
    assert transistor[[0, 4, 9]] == pytest.approx([-5.4, 0.7, -4.8])
    assert np.isnan(transistor[1])


def test_model_csv_reads_columns_by_name(tmp_path):
    lines = KNOWN_MODEL.read_text().splitlines()
    wider = ["ratio," + line.replace(",", ",0.5,", 1) for line in lines]
    wider[0] = "ratio,code,i_d4_ma,model_iip3_dbm,transistor_iip3_dbm"
    codes, model, transistor = plots.read_model_csv(write(tmp_path / "model.csv", "\n".join(wider) + "\n"))
    assert list(codes) == [0, 4, 8, 12, 15, 16, 20, 24, 28, 31]
    assert model[4] == pytest.approx(0.6)
    assert transistor[4] == pytest.approx(0.7)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("code,model_iip3_dbm,transistor_iip3_dbm", "code,model_iip3,transistor_iip3_dbm"),
    lambda text: text.replace("15,0.6,0.7", "15,,0.7"),
    lambda text: text.replace("15,0.6,0.7", "15,0.6,O.7"),
    lambda text: text.replace("15,0.6,0.7", "15,0.6"),
    lambda text: text.replace("16,0.4,", "12,0.4,"),
    lambda text: text.replace("31,-5.1,-4.8", "32,-5.1,-4.8"),
    lambda text: text.replace(",-5.4", ",").replace(",0.7\n", ",\n").replace(",-4.8", ","),
    lambda text: "",
])
def test_model_csv_rejects_garbled_files(tmp_path, edit):
    with pytest.raises(ValueError):
        plots.read_model_csv(write(tmp_path / "model.csv", edit(KNOWN_MODEL.read_text())))


def test_model_csv_rejects_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        plots.read_model_csv(tmp_path / "model.csv")


def test_model_plot_from_a_run_folder(tmp_path):
    out = run_folder(tmp_path, "model", ["tt"])
    shutil.copy(KNOWN_MODEL, out / "spec" / "model" / "tt" / "model.csv")
    pictures = tmp_path / "plots"
    status = plots.main(["--out", str(pictures), "--only", "model",
                         "--model-csv", str(out / "spec" / "model" / "tt" / "model.csv")])
    assert status == 0
    picture = pictures / "model_iip3.png"
    assert png_size(picture) == (640, 400)
    assert picture.stat().st_size < 100_000


def test_model_plot_outside_a_run_folder_fails(tmp_path):
    status = plots.main(["--out", str(tmp_path), "--only", "model", "--model-csv", str(KNOWN_MODEL)])
    assert status != 0
    assert not (tmp_path / "model_iip3.png").exists()


def test_model_plot_without_its_file_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main(["--out", str(tmp_path), "--only", "model", "--model-csv", "no/such/model.csv"])
    assert stop.value.code != 0


# Runs

def fake_run(out, values, status=0):
    """A command that writes values.csv into out, as signoff sim does, and exits with status."""
    script = (f"from pathlib import Path; folder = Path({str(out / 'spec')!r}); "
              f"folder.mkdir(parents=True, exist_ok=True); "
              f"(folder / 'values.csv').write_text({values!r}); raise SystemExit({status})")
    return [sys.executable, "-c", script]


HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("values, status, rows, corners", [
    # a clean run
    ("gain,tt,10.93,dB,extracted\n", 0, ["gain"], ["tt"]),
    # a missed row is a result, shown against its limit
    ("gain,tt,9.94,dB,extracted\n", 1, ["gain"], ["tt"]),
    # a row outside the plot left unmeasured is only reported
    ("iip3,tt,0.70,dBm,extracted\n", 1, ["iip3"], ["tt"]),
    # values under parameters count for their corner
    ("stability,tt code=0.0,1.30,,extracted\nstability,ff_cold code=31.0,1.41,,extracted\n", 0,
     ["stability"], ["tt", "ff_cold"]),
])
def test_runs_that_pass(tmp_path, values, status, rows, corners):
    plots.run_command(fake_run(tmp_path, HEADER + values, status), tmp_path, rows, corners)


@pytest.mark.parametrize("values, status, message", [
    ("gain,tt,10.93,dB,extracted\n", 3, "exited with 3"),
    # unmeasured: values.csv has no line for the row
    ("", 1, "no value at tt"),
    ("gain,ss_hot,9.94,dB,extracted\n", 1, "no value at tt"),
    ("gain,tt,n/a,dB,extracted\n", 1, "not a number"),
    ("gain,tt,nan,dB,extracted\n", 0, "not finite"),
])
def test_runs_that_raise(tmp_path, values, status, message):
    with pytest.raises(plots.RunError, match=message):
        plots.run_command(fake_run(tmp_path, HEADER + values, status), tmp_path, ["gain"], ["tt"])


def test_run_without_values_raises(tmp_path):
    command = [sys.executable, "-c", "raise SystemExit(0)"]
    with pytest.raises(plots.RunError, match="no such file"):
        plots.run_command(command, tmp_path, ["gain"], ["tt"])


# Drawing

def test_gain_picture_is_small(tmp_path):
    f, gain = plots.read_curve(KNOWN_GAIN, "frequency", "gain_db")
    picture = tmp_path / "gain.png"
    plots.draw_gain({"tt": (f, gain), "ss_hot": (f, gain - 1)}, "signoff sim signoff/trimlna.toml ac, extracted", picture)
    assert png_size(picture) == (640, 400)
    assert picture.stat().st_size < 100_000


# The table of make codes

KNOWN_CODES = """# Generated by make codes from run build/codes, view extracted
corner,code,iip3_dbm,iip3_off_dbm,improvement_db
tt,0,-4.0000,-6.5000,2.5000
tt,15,0.7500,-6.5000,7.2500
tt,31,-3.0000,-6.5000,3.5000
ss_hot,0,-3.5000,-6.0000,2.5000
ss_hot,18,1.8000,-6.0000,7.8000
ss_hot,31,-2.0000,-6.0000,4.0000
"""


def test_codes_csv_reads_known_values(tmp_path):
    out, view, curves = plots.read_codes_csv(write(tmp_path / "codes.csv", KNOWN_CODES))
    assert (out, view) == (Path("build/codes"), "extracted")
    assert list(curves) == ["tt", "ss_hot"]
    codes, iip3, improvement = curves["ss_hot"]
    assert list(codes) == [0, 18, 31]
    assert iip3 == pytest.approx([-3.5, 1.8, -2.0])
    assert improvement == pytest.approx([2.5, 7.8, 4.0])


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("# Generated by make codes from run build/codes, view extracted\n", ""),
    lambda text: text.replace("view extracted", "view layout"),
    lambda text: text.replace("improvement_db", "improvement"),
    lambda text: text.replace("tt,15,0.7500,", "tt,15,0.75OO,"),
    lambda text: text.replace("tt,15,0.7500,-6.5000,7.2500", "tt,15,0.7500,-6.5000,nan"),
    lambda text: text.replace("tt,15,0.7500,-6.5000,7.2500", "tt,15,0.7500,-6.5000"),
    lambda text: text.replace("tt,31,", "tt,15,"),
    lambda text: text.replace("tt,31,", "tt,32,"),
    lambda text: text.replace("ss_hot,0,-3.5000,-6.0000,2.5000\nss_hot,18,1.8000,-6.0000,7.8000\n", ""),
    lambda text: text.split("corner,code")[0],
    lambda text: "",
])
def test_codes_csv_rejects_garbled_files(tmp_path, edit):
    with pytest.raises(ValueError):
        plots.read_codes_csv(write(tmp_path / "codes.csv", edit(KNOWN_CODES)))


def test_codes_plot_beside_the_model(tmp_path):
    out = run_folder(tmp_path, "model", ["tt"])
    model = out / "spec" / "model" / "tt" / "model.csv"
    shutil.copy(KNOWN_MODEL, model)
    pictures = tmp_path / "plots"
    status = plots.main(["--out", str(pictures), "--only", "codes", "--model-csv", str(model),
                         "--codes-csv", str(write(tmp_path / "codes.csv", KNOWN_CODES))])
    assert status == 0
    picture = pictures / "iip3_code.png"
    assert png_size(picture) == (640, 400)
    assert picture.stat().st_size < 100_000


def test_codes_plot_without_a_model_fails(tmp_path):
    status = plots.main(["--out", str(tmp_path), "--only", "codes", "--runs", str(tmp_path / "runs"),
                         "--codes-csv", str(write(tmp_path / "codes.csv", KNOWN_CODES))])
    assert status != 0
    assert not (tmp_path / "iip3_code.png").exists()


def test_codes_plot_without_its_table_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main(["--out", str(tmp_path), "--only", "codes", "--codes-csv", str(tmp_path / "codes.csv")])
    assert stop.value.code != 0
