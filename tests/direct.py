from lervik_sizer.layout import junctions
from lervik_sizer.tables.sweep import library

from conftest import simulate

QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cdd", "capbd", "cgdo", "vth")


def operating_points(biases, corner, temperature, folder):
    """Direct ngspice operating points of single devices.

    Each bias is a dict of device, width, length, fingers, vds and vsb, with either current (the device is held at
    that drain current) or vgs (the gate is held at that voltage), all magnitudes in A, V and um. Each result holds
    id_w, gm_id, gds_id, gmb_id, cgg_w, cdd_w, vth and vgs as the tables define them, each finger with the
    junctions of a finger between two others.
    """
    lines = [f"direct operating points at {corner} and {temperature:g} C", f".lib {library()} {corner}",
             f".temp {temperature:g}"]
    echoes = []
    for index, bias in enumerate(biases):
        sign = -1 if bias["device"] == "pfet_01v8" else 1
        lines.append(f"X{index} d{index} 0 s{index} b{index} sky130_fd_pr__{bias['device']} w={bias['width']:g} "
                     f"l={bias['length']:g} nf={bias['fingers']} "
                     f"{junctions.finger(bias['width'] / bias['fingers']).scaled(bias['fingers']).spice()}")
        if bias.get("current") is not None:
            # the source sinks the current for an nfet and sources it for a pfet
            ends = (f"s{index}", "0") if sign > 0 else ("0", f"s{index}")
            lines.append(f"I{index} {ends[0]} {ends[1]} {bias['current']:.9e}")
        else:
            lines.append(f"Vs{index} s{index} 0 {-sign * bias['vgs']:.6f}")
        lines += [f"Ed{index} dx{index} 0 s{index} 0 1", f"Vd{index} d{index} dx{index} {sign * bias['vds']:g}",
                  f"Eb{index} bx{index} 0 s{index} 0 1", f"Vb{index} b{index} bx{index} {-sign * bias['vsb']:g}"]
        name = f"@m.x{index}.msky130_fd_pr__{bias['device']}"
        for quantity in QUANTITIES:
            echoes += [f"let q{index}_{quantity} = abs({name}[{quantity}])", f"echo q{index}_{quantity} = $&q{index}_{quantity}"]
        echoes += [f"let q{index}_vgs = abs(v(s{index}))", f"echo q{index}_vgs = $&q{index}_vgs"]
    deck = "\n".join(lines) + "\n.control\nset num_threads=1\nop\n" + "\n".join(echoes) + "\n.endc\n.end\n"
    values = simulate(deck, folder, "direct.sp")
    results = []
    for index, bias in enumerate(biases):
        try:
            got = {quantity: values[f"q{index}_{quantity}"] for quantity in (*QUANTITIES, "vgs")}
        except KeyError:
            raise AssertionError(f"ngspice gave no operating point for device {index}") from None
        current, width = got["id"], bias["width"]
        results.append(dict(id_w=current / width, gm_id=got["gm"] / current, gds_id=got["gds"] / current,
                            gmb_id=got["gmbs"] / current, cgg_w=got["cgg"] / width,
                            cdd_w=(got["cdd"] + got["capbd"] + got["cgdo"]) / width, vth=got["vth"], vgs=got["vgs"]))
    return results
