# ----------------------------------------------------------------------------
# test_inner_loop.py  The replica break and the return ratio's peak
# ----------------------------------------------------------------------------
import math

import pytest

from benches import inner_loop

EXTRACTED = """\
.subckt wealdo_core VBAT VSS VREF IB_EA IB_DRV BIAS_OK VOUT VSENSE VFB
X1 xea_mir vref_ss xea_tail VBAT sg13_hv_pmos w=8u l=4u
X2 xea_nrep xea_ld VBAT VBAT sg13_hv_pmos w=4u l=1u
X3 xea_nrep xea_nrep VSS VSS sg13_hv_nmos w=2u l=1u
X4 xea_nrep xea_ld VBAT VBAT sg13_hv_pmos w=4u l=1u
X5 xea_nd xea_nrep cap_cmim l=74.5u w=74.5u
X7 xea_nrep IB_DRV VBAT VBAT sg13_hv_pmos w=8.8u l=8u
.ends wealdo_core
"""

SCHEMATIC = """\
.subckt wealdo_ea VBAT VSS VINP VFB IB_EA ISENSE GATE
xrd1  n1     rd1    VSS  rppd w=0.5u l=72u
xm7r  nrep   nr     VBAT VBAT sg13_hv_pmos w=8u l=1u ng=1
xm6r  nrep   nrep   VSS  VSS  sg13_hv_nmos w=12u l=1u ng=6
.ends wealdo_ea
.subckt wealdo_core VBAT VSS VREF IB_EA IB_DRV BIAS_OK VOUT VSENSE VFB
xss   VBAT VSS VREF vref_ss BIAS_OK gate wealdo_softstart
xea   VBAT VSS vref_ss VFB IB_EA isense gate wealdo_ea
.ends wealdo_core
"""


def test_break_moves_every_replica_gate_and_grounds_feedback_and_reference():
    text, holder, gate = inner_loop.break_replica(EXTRACTED)
    lines = text.split("\n")
    assert (holder, gate) == ("wealdo_core", "xea_ld")
    assert [line.split()[2] for line in lines if line.startswith(("X2", "X4"))] == ["replica_gate"] * 2
    assert "X1 xea_mir vref_ss xea_tail VBAT sg13_hv_pmos w=8u l=4u" in lines
    assert "X7 xea_nrep IB_DRV VBAT VBAT sg13_hv_pmos w=8.8u l=8u" in lines
    assert "vreturn replica_break xea_ld dc 0" in lines
    assert "cfeedback_ac VFB VSS 1000" in lines and "creference_ac vref_ss VSS 1000" in lines
    assert lines.index(".ends wealdo_core") > lines.index("iinject 0 replica_break dc 0 ac 0")


def test_break_in_the_schematic_stays_inside_the_amplifier():
    text, holder, gate = inner_loop.break_replica(SCHEMATIC)
    lines = text.split("\n")
    assert (holder, gate) == ("wealdo_ea", "nr")
    assert lines.index("vinject replica_gate replica_break dc 0 ac 1") < lines.index(".ends wealdo_ea")
    assert lines.index("creference_ac vref_ss VSS 1000") > lines.index(".subckt wealdo_core VBAT VSS VREF IB_EA "
                                                                       "IB_DRV BIAS_OK VOUT VSENSE VFB")


@pytest.mark.parametrize("text", [
    EXTRACTED.replace("xea_nrep xea_ld", "xea_other xea_ld"),
    EXTRACTED.replace("X4 xea_nrep xea_ld", "X4 xea_nrep xea_ldr"),
    EXTRACTED.replace(" VFB\n", "\n", 1),
    EXTRACTED.replace(".ends wealdo_core", ""),
])
def test_break_refuses_a_netlist_without_one_clear_replica(text):
    with pytest.raises(SystemExit):
        inner_loop.break_replica(text)


def test_doublet_nets_of_the_schematic_and_the_extracted_core():
    assert inner_loop.doublet_nets(SCHEMATIC, "wealdo_ea") == ("n1", "nrep")
    extracted = EXTRACTED.replace("X5 ", "X6 xea_n1 xea_rd1 VSS rppd w=0.5u l=72u\nX5 ")
    assert inner_loop.doublet_nets(extracted, "wealdo_core") == ("xea_n1", "xea_nrep")


def test_doublet_nets_refuse_a_core_without_the_stage_1_output():
    with pytest.raises(SystemExit):
        inner_loop.doublet_nets(EXTRACTED, "wealdo_core")


def test_peak_of_a_second_order_resonance(tmp_path):
    # 1 kHz, Q of 2: the peak is 20 log10(Q / sqrt(1 - 1/(4 Q^2))) = 6.3 dB at 0.935 kHz, -75 degrees
    lines = ["frequency return_db return_deg"]
    q = 2.0
    for k in range(401):
        frequency = 10 ** (1 + 4 * k / 400)
        x = frequency / 1e3
        value = 1 / complex(1 - x * x, x / q)
        lines.append(f"{frequency:.9e} {20 * math.log10(abs(value)):.9e} {math.degrees(math.atan2(value.imag, value.real)):.9e}")
    (tmp_path / "ratio.txt").write_text("\n".join(lines) + "\n")
    db, frequency, degrees = inner_loop.peak(tmp_path / "ratio.txt")
    assert db == pytest.approx(20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))), abs=0.01)
    assert frequency == pytest.approx(1e3 * math.sqrt(1 - 1 / (2 * q * q)), rel=0.03)
    x = frequency / 1e3
    assert degrees == pytest.approx(-math.degrees(math.atan2(x / q, 1 - x * x)), abs=0.01)
    assert degrees == pytest.approx(-75, abs=1)


@pytest.mark.parametrize("body", [
    "",
    "frequency return_db return_deg\n1 -10 0\n",
    "frequency return_db return_deg\n1 -10 0\n10 nan 0\n",
    "frequency return_db return_deg\n1 -10 0\n10 -12\n",
    "frequency return_db return_deg\n1 -10 0\n10 -12 x\n",
])
def test_peak_refuses_a_short_or_garbled_sweep(tmp_path, body):
    (tmp_path / "ratio.txt").write_text(body)
    with pytest.raises(SystemExit):
        inner_loop.peak(tmp_path / "ratio.txt")


def test_peak_refuses_a_missing_file(tmp_path):
    with pytest.raises(SystemExit):
        inner_loop.peak(tmp_path / "absent.txt")
