import concurrent.futures

import pytest

from rimtas import RimtasError, ngspice
from rimtas.spec import ROOT

CASES = ROOT / "tests" / "cases"


def test_figure_printed(tmp_path):
    figures = ngspice.run((CASES / "divider.sp").read_text(), tmp_path, expect=["vmid"])
    assert figures["vmid"] == pytest.approx(0.5, rel=1e-6)
    assert (tmp_path / ".spiceinit").is_file()


def test_cpu_meter_counts_each_run(tmp_path):
    with ngspice.cpu_meter() as outer:
        ngspice.run((CASES / "divider.sp").read_text(), tmp_path / "first")
        with ngspice.cpu_meter() as inner:
            with pytest.raises(ngspice.NgspiceError):
                ngspice.run((CASES / "bad_deck.sp").read_text(), tmp_path / "second")
    assert inner.runs == 1 and outer.runs == 2
    assert outer.seconds > 0 and outer.seconds >= inner.seconds


def test_cpu_meter_apart_between_threads(tmp_path):
    def one(runs):
        with ngspice.cpu_meter() as meter:
            for index in range(runs):
                ngspice.run((CASES / "divider.sp").read_text(), tmp_path / f"runs{runs}_{index}")
        return meter

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        meters = list(pool.map(one, (1, 3)))
    assert [meter.runs for meter in meters] == [1, 3]
    assert all(meter.seconds > 0 for meter in meters)


def test_missing_figure_raises(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no figure printed for vout"):
        ngspice.run((CASES / "divider.sp").read_text(), tmp_path, expect=["vout"])


def test_failed_run_names_deck(tmp_path):
    with pytest.raises(ngspice.NgspiceError) as error:
        ngspice.run((CASES / "bad_deck.sp").read_text(), tmp_path)
    assert str(tmp_path / "deck.sp") in str(error.value)


def test_failed_measure_raises(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="failed"):
        ngspice.run((CASES / "failed_measure.sp").read_text(), tmp_path)


def test_failed_measure_allowed(tmp_path):
    ngspice.run((CASES / "failed_measure.sp").read_text(), tmp_path, may_fail=["t_cross"])


def test_parse_figures_skips_text():
    figures = ngspice.parse_figures("vref = 2.55e-01\nCircuit: * title\nibias = 1e-7 at= 3e-4\n")
    assert figures == {"vref": 0.255, "ibias": 1e-7}


def test_unknown_corner():
    with pytest.raises(ngspice.RimtasError, match="unknown MOS corner"):
        ngspice.model_header(process="xx")


def test_sample_header_loads_the_mismatch_sections_in_signoff_order():
    text = ngspice.model_header("ff", "bcs", "bcs", sample=3).splitlines()
    assert text[:4] == [".lib cornerMOSlv.lib mos_ff_mismatch", ".lib cornerMOShv.lib mos_ff_mismatch",
                        ".lib cornerRES.lib res_bcs_mismatch", ".lib cornerCAP.lib cap_bcs_mismatch"]
    assert ".option seed=3" in text and ".lib cornerDIO.lib dio_ff" in text
    assert not any("mismatch" in line for line in ngspice.model_header("tt").splitlines())


@pytest.mark.parametrize("sample", (0, -1, True, 1.5, "2"))
def test_sample_header_rejects_a_garbled_sample(sample):
    with pytest.raises(RimtasError, match="mismatch sample"):
        ngspice.model_header("tt", sample=sample)
