"""Figures of the pump bench from the waveforms its deck wrote."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from lockhalfstep.pump import analyse, summary  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    results = analyse(folder)
    for r in results:
        print(f"# vctrl {r['vctrl_v']:.3f} V: error {r['error_s'] * 1e12:+.1f} ps, "
              f"up {r['i_up_a'] * 1e6:.2f} uA, down {r['i_down_a'] * 1e6:.2f} uA, "
              f"net {r['charge_c'] * 1e15:+.2f} fC a cycle at an input offset of "
              f"{r['offset_s'] * 1e12:+.1f} ps")
    for name, value in summary(results).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
