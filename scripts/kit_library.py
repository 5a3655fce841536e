# ==============================================================================
# kit_library.py: kit standard-cell subcircuits for the command benches
# ==============================================================================
import os
import re
from pathlib import Path

LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def subcircuits(names, netlist_text: str) -> str:
    """The kit's subcircuits of NAMES that NETLIST_TEXT does not already hold, as SPICE
    text. A name that the kit lacks raises LookupError."""
    wanted = [name for name in names if not re.search(rf"^\.subckt\s+{name}\s", netlist_text, re.M | re.I)]
    if not wanted:
        return ""
    library = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBRARY).read_text()
    found = []
    for name in wanted:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", library, re.M | re.S | re.I)
        if not match:
            raise LookupError(f"kit cell {name} is not in {LIBRARY}")
        found.append(match[0])
    return "\n".join(found) + "\n"
