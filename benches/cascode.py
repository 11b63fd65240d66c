import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ufpadskew.sim import slicebench, vce  # noqa: E402


def main():
    target = slicebench.corner_target(os.environ)
    code = slicebench.SHIPPED_CODE
    run = slicebench.simulate("ufp_cascode", code, target, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              Path(os.environ["SIGNOFF_DIR"]) / f"code{code}", float(os.environ["SIGNOFF_TEMP"]))
    worst = vce.greatest(run.peaks)
    figures = run.figures
    # no row holds this V_CE: the plain cascode exists to show the upper HBT taking most of the swing
    print(f"greatest V_CE {worst.vce:.4f} V on {worst.device.name} at {worst.time * 1e12:.1f} ps, not limited")
    print(f"top_share_pct = {figures['share_upper_pct']:.4f}")
    print(f"bottom_share_pct = {figures['share_lower_pct']:.4f}")
    print(f"vce_max_v = {worst.vce:.6f}")
    print(f"swing_v = {figures['swing_v']:.6f}")
    print(f"vce_on_min_v = {figures['vce_on_min_v']:.6f}")
    print(f"thermal_rise_k = {figures['thermal_rise_k']:.4f}")
    print(f"supply_ma = {run.supply_ma:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(slicebench.command("cascode", main))
