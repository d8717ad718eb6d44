"""Post scripts of the signoff benches: `python3 -m aquaslope.post BENCH` in the bench's run folder."""

import importlib
import os
import sys
from pathlib import Path

# bench name: module whose report(folder) prints that bench's figures, or module:function
BENCHES = {
    "dnl": "aquaslope.dnl",
    "hit": "aquaslope.measure:report_hit",
    "tpcompare": "aquaslope.measure:report_pulse",
    "tdlow": "aquaslope.measure:report_tdlow",
    "tdhigh": "aquaslope.measure:report_tdhigh",
    "ready": "aquaslope.measure:report_ready",
    "startup": "aquaslope.measure:report_startup",
    "tail": "aquaslope.measure:report_tail",
    "tail_high": "aquaslope.measure:report_tail",
    "tail_recovery": "aquaslope.measure:report_recovery",
    "tail_recovery_high": "aquaslope.measure:report_recovery",
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m aquaslope.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    module_name, _, function = BENCHES[argv[0]].partition(":")
    module = importlib.import_module(module_name)
    getattr(module, function or "report")(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
