import numpy as np
import pytest

from meas.gm_sweep import SweepError, parse, spread


def log(margins=(0.08, 0.12), drop_code=None, extra=""):
    lines = ["gm_corner temp=27 vdd=3.0"]
    for code in range(32):
        if code == drop_code:
            continue
        gm = 31e-6 * 1.055 ** code
        lines.append(f"gm_code code={code} ibias=2.5e-06 gm={gm} gm_ion={gm} supply=1e-05 iq=1e-06"
                     " gmid_na=25 gmid_pa=21 gmid_nb=25 gmid_pb=21")
        first, second = margins
        lines.append(f"gm_device code={code} device=XM3 margin={first}")
        lines.append(f"gm_device code={code} device=XM11 margin={second}")
        lines.append(f"gm_gmid code={code} device=XM3 gmid=12.5")
        lines.append(f"gm_gmid code={code} device=XM11 gmid=8.0")
        worst, least = ("XM3", first) if first < second else ("XM11", second)
        lines.append(f"gm_margin code={code} least={least} worst={worst}")
    for code in (0, 31):
        lines.append(f"gm_ac code={code} phase10_deg=-4.5 f45=1.2e8 cin=1e-15")
        lines.append(f"gm_out code={code} gout=2e-08 cout=1.2e-14")
        lines.append(f"gm_leak code={code} ib=2.5e-07 gm=1.9e-06")
    lines.append("gm_down supply=1e-11 leak=1e-12")
    lines.append("gm_node node=src_a v=-0.146")
    lines.append("gm_node node=iop_p v=3.0")
    lines.append(extra)
    lines.append("gm_done")
    return "\n".join(lines)


def test_parses_a_complete_log():
    corner, codes, margins, small, leak, down, devices, gmid = parse(log(), "case")
    assert corner == {"temp": 27.0, "vdd": 3.0}
    assert codes[31]["gm"] == pytest.approx(31e-6 * 1.055 ** 31)
    assert margins[0] == (0.08, "XM3")
    assert gmid[24] == {"XM3": 12.5, "XM11": 8.0}
    assert down["nodes"]["src_a"] == pytest.approx(-0.146)


@pytest.mark.parametrize("order", [(0.08, 0.12), (0.12, 0.08)])
def test_least_margin_in_both_orders(order):
    _, _, margins, *_ = parse(log(order), "case")
    assert margins[5][0] == pytest.approx(0.08)
    assert margins[5][1] == ("XM3" if order[0] < order[1] else "XM11")


def test_wrong_worst_device_fails():
    text = log().replace("gm_margin code=4 least=0.08 worst=XM3", "gm_margin code=4 least=0.12 worst=XM11")
    with pytest.raises(SweepError):
        parse(text, "case")


@pytest.mark.parametrize("text", [log(drop_code=7), log(extra="gm_code code=x gm"),
                                  log().replace("gm_done", ""), log().replace("gm=", "gm=abc", 1),
                                  log().replace("gm_gmid code=24 device=XM11 gmid=8.0", ""),
                                  log().replace("gm_node node=src_a v=-0.146", "").replace(
                                      "gm_node node=iop_p v=3.0", "")])
def test_bad_logs_fail(text):
    with pytest.raises(SweepError):
        parse(text, "case")


def test_spread_of_known_samples(capsys):
    samples = []
    for value, ratio in ((30e-6, 1.1), (32e-6, 1.0), (34e-6, 0.9)):
        codes = {0: {"gm": value, "gm_ion": -value / ratio}}
        samples.append((f"seed{len(samples) + 1}", (None, codes)))
    spread(samples)
    output = capsys.readouterr().out
    assert "mismatch.samples = 3" in output
    sigma = np.std([30, 32, 34], ddof=1) / 32
    assert f"mismatch.gm_sigma_pct = {100 * sigma:.2f}" in output
    assert "mismatch.copy_ratio_sigma_pct = 10.00" in output
    assert "mismatch.copy_ratio_min = 0.9000" in output


def test_spread_with_a_wrong_sign_fails():
    samples = [(f"seed{index}", (None, {0: {"gm": 30e-6, "gm_ion": sign * 30e-6}}))
               for index, sign in ((1, -1), (2, 1))]
    with pytest.raises(SweepError):
        spread(samples)
