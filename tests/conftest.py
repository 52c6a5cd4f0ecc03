import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


def inverter_netlist(path, widths=(0.4, 0.3, 0.5), lengths=(0.3, 0.13, 0.3), name="fq_inv_t1"):
    pre, ctl, logic = widths
    lpre, lctl, llogic = lengths
    path.write_text(
        f".subckt {name} A P1 P2 Y VDD VSS\n"
        f"XPRE P1 P1 Y VSS sg13_lv_nmos w={pre}u l={lpre}u ng=1\n"
        f"XCTL Y P2 n1 VSS sg13_lv_nmos w={ctl}u l={lctl}u ng=1\n"
        f"XA n1 A P1 VSS sg13_lv_nmos w={logic}u l={llogic}u ng=1\n"
        f".ends {name}\n"
    )
    return path
