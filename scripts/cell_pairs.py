# ============================================================================
# cell_pairs.py: SCCS node pairs, exempt pairs, diffusion separation
# ============================================================================
"""The one home of the SCCS cell's exempt pairs and separation distance, read by
scripts/separation.py (the drawn cell) and scripts/upset.py (the dnu bench)."""
from itertools import combinations

NODES = (1, 2, 3, 4, 5, 6)
PAIRS = tuple(combinations(NODES, 2))

# The only pairs that recover from a double-node strike for both stored values,
# so the only pairs whose diffusions may share an island.
EXEMPT = ((1, 2), (3, 4), (5, 6))

# Least distance between the diffusions of any other pair, n+ to n+, p+ to p+
# and n+ to p+. Charge sharing between diffusions in a bulk process falls off
# over about a micrometre.
SEPARATION_UM = 1.0


def pair_name(pair):
    return "/".join(f"I{k}" for k in pair)
