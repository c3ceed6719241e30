"""Logic bench"""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RTL_DIR = ROOT / "rtl"
TOP = "tx_logic"

# Package first, top last
RTL_FILES = [RTL_DIR / f"{name}.sv" for name in
             ("tx_pkg", "word_mux", "prbs", "ffe_taps", "impedance_cal", "sequencer", "registers", "tx_logic")]

RESET_BENCH = Path(__file__).resolve().parent / "reset_tb.sv"

# Comparisons of a code in each swap state, REPEATS in impedance_cal.sv
REPEATS = 31
