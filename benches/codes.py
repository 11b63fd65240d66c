import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ufpadskew.sim import codes, netlist, ngspice, nodeb, slicebench  # noqa: E402
from ufpadskew.sim.bank import BankError  # noqa: E402
from ufpadskew.sim.fringe import FringeError  # noqa: E402

CELL = "ufp_doubler"
ROWS = ("code_match", "code_interior", "skew_monotonic", "codes_vce_max")


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    # read at every corner, because the sign-off takes a run that never reads its netlist for a failed one
    kpex = os.environ["SIGNOFF_NETLIST"]
    slicebench.holds(kpex, CELL)

    swept = slicebench.row_corners(ROWS)
    if corner not in swept:
        print(f"the code rows read {', '.join(swept)} only, so nothing is measured at {corner}")
        return 0

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    target = slicebench.corner_target(os.environ)
    added = slicebench.step_margin(kpex)
    magic = slicebench.magic_netlist(CELL, folder / "magic")
    slicebench.distinct(kpex, magic, CELL)

    found = codes.sweep(target, header, magic, folder, temp)
    print("\n".join(codes.lines(found)))
    made, values = codes.model(target, header, magic, folder / "model")
    print("\n".join(codes.verdict_lines(found, made, added)))
    print(f"C_x: Q2's base-emitter {values['c_pi2'] * 1e15:.1f} fF, Q1's collector {values['c_q1_collector'] * 1e15:.1f} "
          f"fF, the other elements at node M {values['c_x_wiring'] * 1e15:.1f} fF; node B: the devices' "
          f"{values['c_b_devices'] * 1e15:.1f} fF")

    # the skew of one code on the klayout-pex netlist
    second = codes.run_code(codes.SECOND_CODE, target, header, kpex, folder / "kpex", temp)
    first = found[codes.SECOND_CODE]
    print(f"code {codes.SECOND_CODE} on klayout-pex's netlist: skew rising {second.skew_of(True) * 1e12:.3f} ps, "
          f"falling {second.skew_of(False) * 1e12:.3f} ps; on Magic's {first.skew_of(True) * 1e12:.3f} and "
          f"{first.skew_of(False) * 1e12:.3f} ps")
    print(f"skew_kpex_code{codes.SECOND_CODE}_ps = {second.skew * 1e12:.4f}")
    print(f"skew_extraction_diff_ps = {codes.extraction_difference(first, second) * 1e12:.4f}")
    print(f"edge_kpex_code{codes.SECOND_CODE}_ps = {second.time_2080 * 1e12:.4f}")
    print(f"edge_extraction_diff_pct = {codes.edge_difference_pct(first, second):.4f}")

    # R_h C_h of one code from the drawn R_h by the kit's rppd figures, the bank bench's capacitance with the
    # MOS fringe and the devices' capacitance at node B
    bank = slicebench.magic_netlist(nodeb.BANK, folder / "bank", pex=False)
    corners = {item.name: item for item in ngspice.corners()}
    printed = nodeb.bank_figures(bank, corners[corner], folder / "bank_bench")
    key = f"c_code{codes.SECOND_CODE}_ff"
    if key not in printed:
        raise codes.CodesError(f"the bank bench printed no {key}")
    subckt = netlist.read(magic)[CELL]
    r_hand = codes.hand_r_h(subckt, values["node_b"])
    devices = values["c_b_devices"]
    ratio, hand = codes.hand_ratio(made, r_hand, printed[key], devices)
    print(f"code {codes.SECOND_CODE}: R_h C_h {made.tau(codes.SECOND_CODE) * 1e12:.3f} ps in the model, "
          f"{hand * 1e12:.3f} ps from the drawn R_h ({r_hand:.3f} ohm), the bank bench's {printed[key]:.2f} fF "
          f"and the devices' {devices * 1e15:.2f} fF at node B")
    print(f"pole_hand_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(slicebench.command("codes", main, (*codes.FAILURES, nodeb.NodeError, FringeError, BankError)))
