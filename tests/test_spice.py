"""The ngspice runner and the readers of its log."""

import pytest

from dovetail import spice

NAMES = ("delay_rise", "delay_fall", "y_high", "y_low")

LOG = """
  Measurements for Transient Analysis

delay_rise          =  5.916597e-10 targ=  1.633310e-09 trig=  1.041650e-09
delay_fall          =  6.806595e-10 targ=  1.172231e-08 trig=  1.104165e-08
y_high              =  3.300000e+00
y_low               =  6.799706e-10

Total analysis time (seconds) = 1.2
"""

FAILED = """
Error: measure  delay_fall  trig(TARG) : out of interval
 .meas tran delay_fall trig v(a) val=0.6 fall=1 targ v(y) val=1.65 fall=1 failed!

delay_rise          =  5.916597e-10 targ=  1.633310e-09 trig=  1.041650e-09
y_high              =  3.300000e+00
y_low               =  2.100000e+00
"""

# 1 V over two 1 kOhm resistors, the lower one in a file of its own
DIVIDER = """* divider
.include lower.sp
V1 a 0 1
R1 a b 1k
.tran 1n 10n
.meas tran v_b FIND v(b) AT=5n
.control
shell echo threads=$OMP_NUM_THREADS
run
.endc
.end
"""


# .meas results

def test_parse_measures_reads_values():
    values = spice.parse_measures(LOG, NAMES)
    assert values["delay_rise"] == pytest.approx(5.916597e-10)
    assert values["y_high"] == pytest.approx(3.3)


def test_failed_measure_is_none():
    values = spice.parse_measures(FAILED, NAMES)
    assert values["delay_fall"] is None
    assert values["delay_rise"] == pytest.approx(5.916597e-10)


def test_missing_measure_raises():
    text = LOG.replace("y_low               =  6.799706e-10\n", "")
    with pytest.raises(spice.MeasureError, match="y_low"):
        spice.parse_measures(text, NAMES)


def test_garbled_measure_raises():
    text = LOG.replace("6.806595e-10", "6.80#6595e-10")
    with pytest.raises(spice.MeasureError, match="delay_fall"):
        spice.parse_measures(text, NAMES)


def test_infinite_measure_raises():
    text = LOG.replace("3.300000e+00", "inf")
    with pytest.raises(spice.MeasureError, match="y_high"):
        spice.parse_measures(text, NAMES)


def test_empty_log_raises():
    with pytest.raises(spice.MeasureError):
        spice.parse_measures("", NAMES)


# @dovetail lines

def test_points_by_key():
    text = ("@dovetail load=0.01p delay1_y=1e-11 extra=2\n"
            "@dovetail load=0.02p delay1_y=2e-11 extra=3\n")
    points = spice.read_points(text, "load", ["delay1_y"], ["0.01p", "0.02p"], "deck", others=True)
    assert points == {"0.01p": {"delay1_y": 1e-11}, "0.02p": {"delay1_y": 2e-11}}
    with pytest.raises(spice.MeasureError, match="unexpected fields extra"):
        spice.read_points(text, "load", ["delay1_y"], ["0.01p", "0.02p"], "deck")


def test_missing_ngspice_output_fails():
    text = "@dovetail load=0.01p delay1_y=1e-11\n"
    with pytest.raises(spice.MeasureError, match="no measures for load 0.02p"):
        spice.read_points(text, "load", ["delay1_y"], ["0.01p", "0.02p"], "deck")
    with pytest.raises(spice.MeasureError):
        spice.read_points("", "load", ["delay1_y"], ["0.01p"], "deck")


@pytest.mark.parametrize("line", [
    "@dovetail load=0.01p delay1_y= slew1_y=2e-11",
    "@dovetail load=0.01p delay1_y=abc slew1_y=2e-11",
    "@dovetail load=0.01p delay1_y 1e-11 slew1_y=2e-11",
    "@dovetail load=0.01p slew1_y=2e-11",
    "@dovetail load=0.01p delay1_y=nan slew1_y=2e-11",
    "@dovetail delay1_y=1e-11 slew1_y=2e-11",
    "@dovetail load=0.01p delay1_y=1e-11 delay1_y=1e-11 slew1_y=2e-11",
])
def test_garbled_measure_line_fails(line):
    with pytest.raises(spice.MeasureError):
        spice.read_points(line + "\n", "load", ["delay1_y", "slew1_y"], ["0.01p"], "deck")


def test_line_printed_twice_fails():
    line = "@dovetail load=0.01p delay1_y=1e-11\n"
    with pytest.raises(spice.MeasureError, match="printed twice"):
        spice.read_points(line * 2, "load", ["delay1_y"], ["0.01p"], "deck")


def test_failed_measure_in_the_log_fails():
    log = ("Error: measure  delay1_y  trig(TRIG) : out of interval\n"
           " meas tran delay1_y trig v(a) val=0.6 rise=1 targ v(y) val=1.65 rise=1 failed!\n")
    with pytest.raises(spice.MeasureError, match="out of interval"):
        spice.check_log(log, "deck")
    spice.check_log("Circuit: * divider\nv_b = 5.000000e-01\n", "deck")


# runs

def test_run_in_a_fresh_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.txt").write_text("from an earlier run\n")
    log, code = spice.ngspice(DIVIDER, folder, {"lower.sp": "R2 b 0 1k\n"})
    assert code == 0
    assert not (folder / "stale.txt").exists()
    assert (folder / ".spiceinit").read_bytes() == spice.spiceinit().read_bytes()
    assert (folder / "ngspice.log").read_text() == log
    assert "threads=1" in log
    assert spice.parse_measures(log, ("v_b",))["v_b"] == pytest.approx(0.5)


def test_non_zero_exit_is_refused(tmp_path):
    deck = DIVIDER.replace("lower.sp", "absent.sp")
    log, code = spice.ngspice(deck, tmp_path / "run")
    assert code != 0
    assert "absent.sp" in log
    with pytest.raises(spice.MeasureError, match="ngspice exited with"):
        spice.run(deck, tmp_path / "run")


def test_missing_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError, match="no ngspice start-up file"):
        spice.spiceinit()

    # the folder of an earlier run is left alone
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "ngspice.log").write_text("earlier\n")
    with pytest.raises(FileNotFoundError, match="no ngspice start-up file"):
        spice.run(DIVIDER, folder)
    assert (folder / "ngspice.log").read_text() == "earlier\n"
