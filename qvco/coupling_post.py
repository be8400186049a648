"""Second harmonics along the coupling path of the two cores, from the tail2f bench.

For each core X and the other core Y, the post prints the second harmonic of Y's common-source
node, of X's INJ node (driven from it through Cc) and of the current that X's common-gate
devices deliver into X's common-source node, with the phase of
the tail current against the peaks of X's own |v| (0 deg: most current at the peaks).
"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from qvco.phase import WaveformError, read_wrdata, second_harmonic

CORES = {
    "i": ("v(ip)", "v(in)", "v(xc.xi.inj)", "i_tail_i", "v(xc.csq)"),
    "q": ("v(qp)", "v(qn)", "v(xc.xq.inj)", "i_tail_q", "v(xc.csi)"),
}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("wavefile", nargs="?", default=None, help="wrdata record (default wave.txt)")
    args = ap.parse_args(argv)
    path = Path(args.wavefile or Path(os.environ.get("SIGNOFF_DIR", ".")) / "wave.txt")
    try:
        w = read_wrdata(path)
        t = w["time"]
        for core, (p, n, inj, tail, cs_other) in CORES.items():
            missing = [k for k in (p, n, inj, tail, cs_other) if k not in w]
            if missing:
                raise WaveformError(f"vectors {missing} not in {sorted(w)}")
            v = w[p] - w[n]
            amp, cs2f, _ = second_harmonic(t, v, w[cs_other])
            _, inj2f, _ = second_harmonic(t, v, w[inj])
            _, i2f, psi = second_harmonic(t, v, w[tail])
            print(f"swing_{core}_vppd = {2 * amp:.4f}")
            print(f"cs2f_into_{core}_mv = {1e3 * cs2f:.3f}")
            print(f"inj2f_{core}_mv = {1e3 * inj2f:.3f}")
            print(f"tail2f_{core}_ua = {1e6 * i2f:.2f}")
            print(f"tail2f_{core}_phase_deg = {psi:.1f}")
    except (WaveformError, KeyError) as exc:
        print(f"coupling_post: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
