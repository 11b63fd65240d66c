from ufpadskew.sim import levels, netlist, ngspice, slicebench


def rppd(width, length):
    """the kit's rppd card at typ: 260 ohm a square on w + 6 nm, and 35e-6 / w ohm at each head"""
    return 2 * 35 / width + 260 * length / (width + 0.006)


def resistor(name):
    """ohms of one rppd of the slice's schematic at typ"""
    instance = netlist.read(levels.SCHEMATIC)["ufp_doubler"].instance(name)
    return rppd(instance.number("w") * 1e6, instance.number("l") * 1e6)


def slice_side_ma(target, state):
    """the slice's own iovdd current in one static state from the level calculation's nodes and currents"""
    nodes = target[state]
    followers = (nodes["A1"] + nodes["A1N"]) / resistor("XRF1") + (nodes["A2"] + nodes["A2N"]) / resistor("XRF2")
    helpers = (nodes["L1"] + nodes["L3"]) / resistor("XRL1")
    keep = nodes["E1"] / resistor("XRK1")
    return 1e3 * (target["i_tail_a"] + keep + followers + helpers + target["ibias_a"] + target["iaux_a"])


def bias_own_ma(corner, target, folder):
    """ufp_bias's own supply current at DC, its outputs held at the slice's levels: a second simulation"""
    deck = "\n".join([
        "* ufp_bias own current",
        f".include {slicebench.header_file(corner, folder)}", f".include {slicebench.BIAS}",
        f"vio iovdd 0 dc {dict(corner.params)['vcc']:g}", f"rref rref 0 {slicebench.RREF:g}",
        f"vib ibias 0 dc {target['on']['IBIAS']:.6g}", f"via iaux 0 dc {target['on']['IAUX']:.6g}",
        f"ic3 vcc2 0 dc {target['i_c3_a']:.6g}", "x2 vcc2 ibias iaux rref iovdd 0 iovdd 0 ufp_bias",
        ".control", "set num_threads=1", "op",
        "let own = -i(vio) - i(vib) - i(via) - {:.6g}".format(target["i_c3_a"]),
        "echo \"own_ma = $&own\"", ".endc", ".end"]) + "\n"
    return 1e3 * ngspice.printed(ngspice.run(deck, folder))["own_ma"]
