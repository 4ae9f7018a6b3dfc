"""Pieces of bench circuits shared by the modes: tie-cell codes, the reference source, logic loads."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
F_REF = 250e6
F_TARGET = 8e9


def ties(**levels):
    """Kit tie cells holding each named net high (1) or low (0)."""
    lines = []
    for net, level in levels.items():
        cell = "sg13g2_tiehi" if level else "sg13g2_tielo"
        lines.append(f"xtie_{net} {net} vdd12 vss {cell}")
    return "\n".join(lines) + "\n"


def code(prefix, value, bits):
    """Tie cells for a binary code on nets prefix<bits-1> ... prefix0."""
    if not 0 <= value < 2 ** bits:
        raise ValueError(f"{prefix} code {value} does not fit {bits} bits")
    return ties(**{f"{prefix}{bit}": (value >> bit) & 1 for bit in range(bits)})


def reference(delay=0.0, node="ref_in", phase=0.0):
    """The 250 MHz reference: a 0.8 Vpp sine from a 50 ohm source, starting at phase (degrees) after delay."""
    return (f"vref ref_source 0 sin(0 0.4 {F_REF:.6g} {delay:.12g} 0 {phase:.6g})\n"
            f"rref ref_source {node} 50\n")


CORE_PORTS = ("vdd12 vdd15 vss ref_in clk_out_p clk_out_n band4 band3 band2 band1 band0 tail4 tail3 tail2 tail1 tail0 "
              "duty_trim3 duty_trim2 duty_trim1 duty_trim0 preset fll_en ss_en dz_wide clk_logic "
              "ref_clk fdiv q1 q0 up dn amp_high vtune tank_p tank_n")


def core(name="xcore"):
    """sspll_core with its ports on nets of the same names."""
    return f'.include "{ROOT / "spice" / "sspll_core.sp"}"\n{name} {CORE_PORTS} sspll_core\n'


def logic_loads():
    """The logic's inputs, as kit cells on their own supply so that their power is not counted."""
    return ("vvdd_logic vdd_logic 0 {vdd}\n"
            "xload_ref ref_clk_bar ref_clk vdd_logic vss sg13g2_inv_1\n"
            "xload_fdiv fdiv_bar fdiv vdd_logic vss sg13g2_inv_1\n"
            "xload_q1 q1_bar q1 vdd_logic vss sg13g2_inv_1\n"
            "xload_q0 q0_bar q0 vdd_logic vss sg13g2_inv_1\n"
            "xload_amp amp_bar amp_high vdd_logic vss sg13g2_inv_1\n"
            "xcatch_up caught_up caught_up_bar up vdd_logic catch_reset vdd_logic vss sg13g2_dfrbp_1\n"
            "xcatch_dn caught_dn caught_dn_bar dn vdd_logic catch_reset vdd_logic vss sg13g2_dfrbp_1\n"
            "xcatch_reset catch_reset vdd_logic vss sg13g2_tiehi\n")


# Divider state at a rising tank crossing, taken from the running chain at typical. It only breaks
# the symmetry of the latches and of the flip-flops' storage loops. Names are those inside the chain
# as sspll_core wires it (xdiv1 to xdiv3, xcmos, xdiv4).
DIVIDER_STATE = {
    "div1_p": 0.97, "div1_n": 0.80, "xdiv1.mst_p": 1.09, "xdiv1.mst_n": 0.71,
    "div2_p": 0.97, "div2_n": 0.62, "xdiv2.mst_p": 1.00, "xdiv2.mst_n": 0.65,
    "div3_p": 0.29, "div3_n": 0.94, "xdiv3.mst_p": 0.64, "xdiv3.mst_n": 0.67,
    "xdiv2.clk_p": 0.77, "xdiv2.clk_n": 0.64, "xdiv3.clk_p": 0.85, "xdiv3.clk_n": 0.56,
    "xcmos.sense_p": 0.30, "xcmos.sense_n": 0.92,
    "xdiv4.xff0.net4": 1.20, "xdiv4.xff0.net6": 0.0, "xdiv4.xff0.net5": 1.20, "xdiv4.xff0.net2": 0.0,
    "xdiv4.xff1.net4": 0.0, "xdiv4.xff1.net6": 1.20, "xdiv4.xff1.net5": 0.0, "xdiv4.xff1.net2": 1.20,
}


def divider_ic(prefix=""):
    """.ic line for the divider state, with the chain inside the given instance prefix (such as "xcore.")."""
    return ".ic " + " ".join(f"v({prefix}{node})={volts:.2f}" for node, volts in DIVIDER_STATE.items()) + "\n"


BIAS_NODES = (("na", 0.64), ("nb", 0.64), ("ne", 0.59), ("vg", 0.92), ("nd", 0.92), ("np", 0.85), ("nt", 0.34),
              ("ntail", 0.40))


def bias_guess(instance="xbias"):
    """Starting guesses for the core of a ptat_bias instance, its typical operating point."""
    return ".nodeset " + " ".join(f"v({instance}.{node})={volts}" for node, volts in BIAS_NODES) + "\n"
