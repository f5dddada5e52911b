"""Largest coupling of a switched net onto each bias, fold and output-gate node of the extracted core

Reads the core's extracted netlist (signoff extract writes it) and prints, for each quiet node,
the switched net with the largest capacitance to it. The drawing aims at under 2 fF on each.
"""

import sys
from pathlib import Path

from sadie.spice_units import number

NETLIST = Path("build/extracted/sadie_core.spice")
AIM_FF = 2.0

# Nets that switch while the front end runs or wakes: the digital inputs and their complements,
# the reference pair's switch gates, its toggle and steering nodes, and the CTIA's start-up kick.
SWITCHED = [
    "pd", "pdb", "hold", "holdb", "bit", "bitb",
    "xref_gndump", "xref_gndump_dn", "xref_gnwe", "xref_gnwe_on",
    "xref_gpdump", "xref_gpdump_up", "xref_gpwe", "xref_gpwe_on",
    "xref_m", "xref_m_dn", "xref_m_up", "xref_s", "xref_s_dn", "xref_s_up",
    "xref_p", "xref_q", "xref_n",
    "xamp_kick", "xamp_kickn", "xamp_kickd", "xamp_kickm",
]

# Nodes whose level a coupled edge upsets: bias lines, the CTIA's fold and load nodes, its output
# gates and class-AB nodes, its tail, and the trim's gate line.
QUIET = [
    "ib_ctia", "ib_ref", "ib_trim",
    "xamp_vbp", "xamp_vbpf", "xamp_vcp", "xamp_vcn", "xamp_tailg", "xamp_tail", "xamp_mirror",
    "xamp_foldl", "xamp_foldr", "xamp_loadl", "xamp_loadr", "xamp_gatep", "xamp_gaten",
    "xamp_classp", "xamp_classn", "xamp_stackp", "xamp_stackn",
    "xref_vbp", "xref_nb", "xtrim_ng",
]

def couplings(path):
    """Capacitance between each pair of nets, summed over the netlist's capacitors"""
    pairs = {}
    nets = set()
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "xXmM":
            nets.update(field for field in fields[1:5] if "=" not in field)
        if fields[0][0] in "cC" and len(fields) >= 4:
            a, b = fields[1], fields[2]
            nets.update((a, b))
            key = tuple(sorted((a, b)))
            pairs[key] = pairs.get(key, 0.0) + number(fields[3])
    return pairs, nets


def main(argv):
    path = Path(argv[0]) if argv else NETLIST
    if not path.exists():
        print(f"{path} is missing: run signoff extract signoff/sadie_core.toml --to {path.parent}", file=sys.stderr)
        return 1
    pairs, nets = couplings(path)
    missing = [net for net in SWITCHED + QUIET if net not in nets]
    if missing:
        print(f"nets not in {path}: {', '.join(missing)}", file=sys.stderr)
        return 1
    print(f"largest coupling of a switched net onto each quiet node, {path}")
    worst = 0.0
    for quiet in QUIET:
        best = max(((pairs.get(tuple(sorted((quiet, net))), 0.0), net) for net in SWITCHED))
        worst = max(worst, best[0])
        flag = "" if best[0] * 1e15 < AIM_FF else f"  over {AIM_FF:g} fF"
        print(f"{quiet:14s} {best[0] * 1e15:7.2f} fF from {best[1]}{flag}")
    print(f"worst_coupling_ff = {worst * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
