import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from headroom_measure import MeasureError, blocks, margins, read  # noqa: E402

THERMAL = 0.025


def write(path, rows):
    path.write_text("".join(" ".join(str(field) for field in row) + "\n" for row in rows))
    return path


def both(device_rows):
    return [(level, *row) for level in ("high", "low") for row in device_rows]


def test_known_margins(tmp_path):
    # strong inversion reads vdsat, weak inversion reads the 4 kT/q floor of 100 mV
    rows = both([("nfet", "xamp.xmc1t", 0.30, 0.15, THERMAL), ("pfet", "xbias.xmp4", 0.18, 0.04, THERMAL)])
    found, worst = margins(read(write(tmp_path / "saturation.txt", rows)))
    assert found["high"]["xamp.xmc1t"] == pytest.approx(0.15)
    assert found["high"]["xbias.xmp4"] == pytest.approx(0.08)
    assert worst["high"] == ("xbias.xmp4", pytest.approx(0.08))


def test_negative_margin_is_kept(tmp_path):
    rows = both([("nfet", "xamp.xmc2t", 0.057, 0.047, 0.02956)])
    found, _ = margins(read(write(tmp_path / "saturation.txt", rows)))
    assert found["low"]["xamp.xmc2t"] == pytest.approx(0.057 - 4 * 0.02956)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_in_either_order(tmp_path, order):
    devices = [("nfet", "xdet.xmse", 0.25, 0.04, THERMAL), ("nfet", "xdet.xmsr", 0.19, 0.04, THERMAL)][::order]
    rows = [("high", *row) for row in devices] + [("low", "nfet", "xdet.xmse", 0.12, 0.04, THERMAL),
                                                  ("low", "nfet", "xdet.xmsr", 0.30, 0.04, THERMAL)][::order]
    _, worst = margins(read(write(tmp_path / "saturation.txt", rows)))
    assert worst["high"][0] == "xdet.xmsr"
    assert worst["low"] == ("xdet.xmse", pytest.approx(0.02))


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_of_each_block(tmp_path, order):
    rows = [("high", "nfet", "xamp.xmc1t", 0.30, 0.15, THERMAL), ("high", "nfet", "xamp.x1.xm1", 0.50, 0.05, THERMAL),
            ("high", "pfet", "xbias.xmp4", 0.35, 0.04, THERMAL)][::order]
    rows += [("low", "nfet", "xamp.xmc1t", 0.40, 0.15, THERMAL), ("low", "nfet", "xamp.x1.xm1", 0.20, 0.05, THERMAL),
             ("low", "pfet", "xbias.xmp4", 0.45, 0.04, THERMAL)][::order]
    found, _ = margins(read(write(tmp_path / "saturation.txt", rows)))
    assert blocks(found) == {"amp": pytest.approx(0.10), "bias": pytest.approx(0.25)}


def test_printed_figures(tmp_path):
    rows = both([("nfet", "xamp.x1.xm1", 0.40, 0.05, THERMAL)])
    path = write(tmp_path / "saturation.txt", rows)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "headroom_measure.py"), str(path)],
                            capture_output=True, text=True, check=True)
    assert "high_amp_x1_xm1_mv = 300.0" in result.stdout
    assert "min_amp_mv = 300.0" in result.stdout
    assert "min_mv = 300.0" in result.stdout


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "absent.txt")


def test_failed_device_read(tmp_path):
    # a device that ngspice cannot find leaves its two values empty
    path = tmp_path / "saturation.txt"
    path.write_text("high nfet xamp.xmc1t 0.3 0.15 0.025\nhigh pfet xbias.xmp9  0.025\n")
    with pytest.raises(MeasureError, match="fields"):
        read(path)


def test_garbled_value(tmp_path):
    path = write(tmp_path / "saturation.txt", [("high", "nfet", "xamp.xmc1t", "0.3v", 0.15, THERMAL)])
    with pytest.raises(MeasureError, match="not a number"):
        read(path)


def test_thermal_voltage_out_of_range(tmp_path):
    path = write(tmp_path / "saturation.txt", [("high", "nfet", "xamp.xmc1t", 0.3, 0.15, 25.0)])
    with pytest.raises(MeasureError, match="kT/q"):
        read(path)


def test_one_range_missing(tmp_path):
    rows = [("high", "nfet", "xamp.xmc1t", 0.3, 0.15, THERMAL)]
    with pytest.raises(MeasureError, match="low range"):
        margins(read(write(tmp_path / "saturation.txt", rows)))


def test_repeated_run_is_refused(tmp_path):
    rows = both([("nfet", "xamp.xmc1t", 0.3, 0.15, THERMAL)]) * 2
    with pytest.raises(MeasureError, match="twice"):
        margins(read(write(tmp_path / "saturation.txt", rows)))


def test_unequal_device_lists(tmp_path):
    rows = [("high", "nfet", "xamp.xmc1t", 0.3, 0.15, THERMAL), ("low", "nfet", "xamp.xmc2t", 0.3, 0.15, THERMAL)]
    with pytest.raises(MeasureError, match="different devices"):
        margins(read(write(tmp_path / "saturation.txt", rows)))


def test_command_fails_without_input(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "headroom_measure.py"), str(tmp_path / "absent.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_low_only_device(tmp_path):
    rows = both([("nfet", "xamp.xmc1t", 0.30, 0.15, THERMAL)]) + [("low", "pfet", "xbias.xmp3t", 0.12, 0.04, THERMAL)]
    found, worst = margins(read(write(tmp_path / "saturation.txt", rows)), ["xbias.xmp3t"])
    assert found["low"]["xbias.xmp3t"] == pytest.approx(0.02)
    assert worst["low"] == ("xbias.xmp3t", pytest.approx(0.02))
    assert "xbias.xmp3t" not in found["high"]


def test_low_only_device_in_high_range(tmp_path):
    rows = both([("pfet", "xbias.xmp3t", 0.30, 0.04, THERMAL)])
    with pytest.raises(MeasureError, match="low-range device"):
        margins(read(write(tmp_path / "saturation.txt", rows)), ["xbias.xmp3t"])


def test_low_only_device_missing(tmp_path):
    rows = both([("nfet", "xamp.xmc1t", 0.30, 0.15, THERMAL)])
    with pytest.raises(MeasureError, match="low-range device"):
        margins(read(write(tmp_path / "saturation.txt", rows)), ["xbias.xmp3t"])


def test_low_only_device_unlisted(tmp_path):
    rows = both([("nfet", "xamp.xmc1t", 0.30, 0.15, THERMAL)]) + [("low", "pfet", "xbias.xmp3t", 0.12, 0.04, THERMAL)]
    with pytest.raises(MeasureError, match="different devices"):
        margins(read(write(tmp_path / "saturation.txt", rows)))
