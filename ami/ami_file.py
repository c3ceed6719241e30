"""AMI parameter file"""

from pathlib import Path

from ami.tables import CORNERS, check_defaults, check_provenance
from model.slice_map import POST_MAX, PRE_MAX

ROOT = "notch_tx"
AMI_VERSION = "7.0"


def ami_text(defaults, provenance):
    check_defaults(defaults)
    lines = [f"| {line}" for line in check_provenance(provenance)]
    corners = " ".join(f'"{corner}"' for corner in CORNERS)
    lines += [
        f"({ROOT}",
        '    (Description "25 GBd NRZ SST transmitter with a 30-slice FFE")',
        "    (Reserved_Parameters",
        f'        (AMI_Version (Usage Info) (Type String) (Value "{AMI_VERSION}"))',
        "        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))",
        "        (GetWave_Exists (Usage Info) (Type Boolean) (Value True))",
        "    )",
        "    (Model_Specific",
        f"        (pre_slices (Usage In) (Type Integer) (Range {defaults['pre']} 0 {PRE_MAX})",
        '            (Description "Slices of the 30 that drive the pre-cursor tap"))',
        f"        (post_slices (Usage In) (Type Integer) (Range {defaults['post']} 0 {POST_MAX})",
        '            (Description "Slices of the 30 that drive the post-cursor tap"))',
        f"        (corner (Usage In) (Type String) (Format Corner {corners})",
        '            (Description "Response corner for the typ, min and max IBIS columns"))',
        "    )",
        ")",
        "",
    ]
    return "\n".join(lines)


def write_ami(path, defaults, provenance):
    """Write the .ami parameter file with the given default FFE setting."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ami_text(defaults, provenance))
    print(f"ami: wrote {path} with default pre {defaults['pre']} post {defaults['post']}", flush=True)
    return path
