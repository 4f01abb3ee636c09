# ------------------------------------------------------------------------------
# test_breakdown.py   Offset breakdown netlist switches and figures
# ------------------------------------------------------------------------------

import pytest

from rusqa import breakdown
from rusqa.measure import MeasureError

NETLIST = """\
.subckt rusqa_chan vdd gnd a b
xqgp1  cg_p rf_p eg_p gnd npn13G2 Nx=1                      $ transconductor
xql1a1 ce_p lol_p  cg_p gnd npn13G2 Nx=1
xqu1a1 if_p lou_p  ce_p gnd npn13G2 Nx=1
xrlp   vdd if_p gnd rppd w=8e-6 l=6.0e-6
xcfp   if_p vdd cap_cmim w=18e-6 l=18e-6
cw_cep ce_p gnd 3f
.ends rusqa_chan
.subckt rusqa_ifbuf vdd gnd in out ibias
xm1a  out ibias gnd gnd sg13_hv_nmos w=20e-6 l=1e-6
.ends rusqa_ifbuf
"""


def switched(text):
    return {line.split()[0] for line in text.split("\n") if "mm_ok=0" in line}


def test_group_of_names():
    assert breakdown.group_of("rusqa_chan", "xqu2b4") == "upper"
    assert breakdown.group_of("rusqa_chan", "xql1a1") == "lower"
    assert breakdown.group_of("rusqa_chan", "xqgn3") == "gm"
    assert breakdown.group_of("rusqa_chan", "xrln") == "loads"
    assert breakdown.group_of("rusqa_chan", "xcfp") == "other"
    assert breakdown.group_of("rusqa_lobuf", "xqp1") == "lobuf"
    assert breakdown.group_of("coupler90_half", "xc1") == "other"


def test_switch_off_keeps_one_group():
    text, counts = breakdown.switch_off(NETLIST, "upper")
    assert switched(text) == {"xqgp1", "xql1a1", "xrlp", "xcfp", "xm1a"}
    assert counts["upper"] == 1 and counts["followers"] == 1 and counts["other"] == 1
    assert "xql1a1 ce_p lol_p  cg_p gnd npn13G2 mm_ok=0 Nx=1" in text
    assert "cw_cep ce_p gnd 3f" in text


def test_switch_off_all_and_none():
    assert switched(breakdown.switch_off(NETLIST, "all")[0]) == set()
    assert len(switched(breakdown.switch_off(NETLIST, "none")[0])) == 6


def test_switch_off_refuses_unknown_group_and_continued_device():
    with pytest.raises(MeasureError):
        breakdown.switch_off(NETLIST, "quads")
    with pytest.raises(MeasureError):
        breakdown.switch_off(".subckt a x\nxq1 c b e\n+ gnd npn13G2 Nx=1\n.ends a\n", "upper")


def test_summary_known_answer_and_worst_in_both_orders():
    samples = [(1, 3e-3, -4e-3), (2, -6e-3, 1e-3)]
    figures = breakdown.summary(samples)
    assert figures["rms_i"] == pytest.approx(((9 + 36) / 2) ** 0.5 * 1e-3)
    assert figures["rms_q"] == pytest.approx(((16 + 1) / 2) ** 0.5 * 1e-3)
    assert figures["worst"] == pytest.approx(6e-3) and figures["worst_seed"] == 2
    figures = breakdown.summary(samples[::-1])
    assert figures["worst"] == pytest.approx(6e-3) and figures["worst_seed"] == 2


def test_summary_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        breakdown.summary([])
    with pytest.raises(MeasureError):
        breakdown.summary([(1, float("nan"), 1e-3)])


def test_read_samples_missing_or_garbled_fails(tmp_path):
    folder = tmp_path / "spec" / "offset" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("vos_i = 2e-3\nvos_q = -1e-3\n")
    assert breakdown.read_samples(tmp_path, 1) == [(1, 2e-3, -1e-3)]
    with pytest.raises(MeasureError):
        breakdown.read_samples(tmp_path, 2)
    (folder / "run.log").write_text("vos_i = 2e-3\nvos_q = failed\n")
    with pytest.raises(MeasureError):
        breakdown.read_samples(tmp_path, 1)
