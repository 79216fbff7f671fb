"""The netlister: SPICE subcircuits of the cells, from the design point alone, apart from the layout."""
from __future__ import annotations

from tubrik.design import Design, DesignError
from tubrik.kit import NFET, PFET, nearest_grid_um
from tubrik.layout.mos import SD

INV_PORTS = "A Y TOP BOT NB PB"


def header(cell: str, command: str) -> str:
    return f"* {cell}: written by tubrik.netlist.cells ({command}) from the design point"


def diffusion(w_um: float, nf: int, drain: bool) -> tuple[float, float]:
    """(area um2, perimeter um) of the drain (odd) or source (even) stripes of the generator's device, per finger.

    The stripes' total shared out over the fingers, as Magic's extraction gives them to its per-finger devices.
    """
    stripes = sum(1 for stripe in range(nf + 1) if stripe % 2 == (1 if drain else 0))
    width_um, finger_um = SD / 1000, w_um / nf
    return stripes * width_um * finger_um / nf, stripes * 2 * (width_um + finger_um) / nf


def device(name: str, drain: str, gate: str, source: str, body: str, model: str, w_um: float, l_um: float,
           nf: int) -> str:
    """One device card: nf fingers as m = nf devices of the finger width, as the layout extracts them.

    Written as w = 7, nf = 2 (tt), the kit's pfet_01v8 model stops ngspice on a bin whose Vsat is negative.
    """
    ad, pd = diffusion(w_um, nf, True)
    area_s, ps = diffusion(w_um, nf, False)
    # the m copies share one mismatch draw: the kit's mult = nf scales it to the whole gate area (LVS drops mult)
    mult = f" mult={nf}" if nf > 1 else ""
    return (f"X{name} {drain} {gate} {source} {body} {model} w={w_um / nf:g} l={l_um:g} m={nf}{mult} "
            f"ad={ad:.4g} as={area_s:.4g} pd={pd:.4g} ps={ps:.4g}")


def tub_inv(design: Design, command: str) -> str:
    sizes = design.cell("tub_inv")
    return "\n".join([
        header("tub_inv", command),
        "* ring inverter; bodies are ports so that the tiler ties them per level",
        f".subckt tub_inv {INV_PORTS}",
        device("MP", "Y", "A", "TOP", "PB", PFET, sizes["wp_um"], sizes["lp_um"], sizes["nfp"]),
        device("MN", "Y", "A", "BOT", "NB", NFET, sizes["wn_um"], sizes["ln_um"], sizes["nfn"]),
        ".ends tub_inv", ""])


def ring_ports(stages: int) -> str:
    return " ".join([f"n{stage}" for stage in range(1, stages + 1)] + ["TOP", "BOT", "NB", "PB"])


def tub_ring(design: Design, command: str) -> str:
    stages = design.stages
    lines = [header("tub_ring", command), f"* ring of {stages} inverters; node n_k is the output of inverter k",
             f".subckt tub_ring {ring_ports(stages)}"]
    for stage in range(1, stages + 1):
        source = f"n{stage - 1 if stage > 1 else stages}"
        lines.append(f"X{stage} {source} n{stage} TOP BOT NB PB tub_inv")
    return "\n".join(lines + [".ends tub_ring", ""])


# the level's rails pass through the drawn tie, so they are ports that no device uses
TIE_PORTS = "A B VDD VSS NB PB TOP BOT"
INJ_PORTS = "A X Y R TOP BOT NB PB VDD VSS"
MIM = "sky130_fd_pr__cap_mim_m3_1"
POLY_RES = "sky130_fd_pr__res_xhigh_po"
TIE_KINDS = ("tgate", "pres")
DC_KINDS = ("poly", "nfet", "pfet")


def tub_tie(design: Design, command: str) -> str:
    sizes = design.cell("tub_tie")
    kind, w_um, l_um = sizes["kind"], sizes["w_um"], sizes["l_um"]
    lines = [header("tub_tie", command), "* tie between corresponding nodes A and B of a level's two rings",
             f".subckt tub_tie {TIE_PORTS}"]
    if kind == "tgate":
        lines += [device("MN", "A", "VDD", "B", "NB", NFET, w_um, l_um, 1),
                  device("MP", "A", "VSS", "B", "PB", PFET, w_um, l_um, 1)]
    elif kind == "pres":
        # two diode-connected pfets back to back: a pseudo-resistor, far weaker than the transmission gate
        lines += [device("MA", "A", "A", "m", "PB", PFET, w_um, l_um, 1),
                  device("MB", "B", "B", "m", "PB", PFET, w_um, l_um, 1)]
    else:
        raise ValueError(f"tub_tie kind {kind!r} unknown (known: {', '.join(TIE_KINDS)})")
    return "\n".join(lines + [".ends tub_tie", ""])


CCAP_PORTS = "T B"


def ccap_side_um(design: Design) -> float:
    """The MIM's side: the ring coupling's, else the injection's; the two must agree where both are drawn."""
    sides = {nearest_grid_um(design.cell(name)["side_um"]) for name in ("tub_ccap", "tub_inj") if name in design.cells}
    if len(sides) != 1:
        raise DesignError(f"{design.path}: tub_ccap needs one MIM side, found {sorted(sides)}")
    return sides.pop()


def tub_ccap(design: Design, command: str) -> str:
    side_um = ccap_side_um(design)
    return "\n".join([header("tub_ccap", command), "* MIM: top plate T on met4, bottom plate B on met3",
                      f".subckt tub_ccap {CCAP_PORTS}", f"XC T B {MIM} w={side_um:g} l={side_um:g}",
                      ".ends tub_ccap", ""])


def tub_inj(design: Design, command: str) -> str:
    ring, sizes = design.cell("tub_inv"), design.cell("tub_inj")
    scale, side_um = sizes["scale"], nearest_grid_um(sizes["side_um"])
    lines = [header("tub_inj", command),
             "* injecting inverter X -> Y beside a ring stage; X is AC coupled from node A of the level below and",
             "* held at DC to R, the input of the stage it parallels",
             f".subckt tub_inj {INJ_PORTS}",
             device("MP", "Y", "X", "TOP", "PB", PFET, ring["wp_um"] * scale, ring["lp_um"], 1),
             device("MN", "Y", "X", "BOT", "NB", NFET, ring["wn_um"] * scale, ring["ln_um"], 1),
             "* MIM top plate on the high-impedance input, met3 bottom plate on the driving node",
             f"XC X A {MIM} w={side_um:g} l={side_um:g}"]
    dc, dc_w_um, dc_l_um = sizes["dc"], sizes["dc_w_um"], sizes["dc_l_um"]
    if dc == "poly":
        lines.append(f"XR X R VSS {POLY_RES} w={dc_w_um:g} l={dc_l_um:g}")
    elif dc == "nfet":
        lines.append(device("MD", "X", "VDD", "R", "NB", NFET, dc_w_um, dc_l_um, 1))
    elif dc == "pfet":
        lines.append(device("MD", "X", "VSS", "R", "PB", PFET, dc_w_um, dc_l_um, 1))
    else:
        raise ValueError(f"tub_inj dc device {dc!r} unknown (known: {', '.join(DC_KINDS)})")
    return "\n".join(lines + [".ends tub_inj", ""])


MIRROR_PORTS = "VBP VBP_LPF OUT VDD VSS"


def tub_mirror(design: Design, command: str) -> str:
    """The bias mirror: P1 one unit, diode-connected on VBP, P2 ratio units from VBP_LPF into OUT. Where the design
    point gives them, each source is degenerated by xhigh_po bars (one for P2, ratio in series for P1, so that both
    drop alike) and P2's gate sits behind a low-pass: nfets with their gates on VDD in series from VBP to VBP_LPF
    into a pfet MOSCAP to VDD. Without the filter VBP_LPF is P2's gate and the block ties it to VBP."""
    sizes = design.cell("tub_mirror")
    w_um, l_um, ratio = sizes["unit_w_um"], sizes["l_um"], sizes["ratio"]
    degenerated = "degeneration_l_um" in sizes
    lines = [header("tub_mirror", command),
             "* bias mirror: P1 diode on VBP, P2 ratio units into OUT with its gate on VBP_LPF",
             f".subckt tub_mirror {MIRROR_PORTS}",
             device("P1", "VBP", "VBP", "s1" if degenerated else "VDD", "VDD", PFET, w_um, l_um, 1),
             device("P2", "OUT", "VBP_LPF", "s2" if degenerated else "VDD", "VDD", PFET, w_um * ratio, l_um, ratio)]
    if degenerated:
        bar = f"w={sizes['degeneration_w_um']:g} l={sizes['degeneration_l_um']:g}"
        lines += ["* source degeneration: one bar for P2, ratio bars in series for P1",
                  f"XR2 VDD s2 VSS {POLY_RES} {bar}"]
        nodes = ["VDD"] + [f"r1_{bar_index}" for bar_index in range(1, ratio)] + ["s1"]
        lines += [f"XR1_{bar_index + 1} {nodes[bar_index]} {nodes[bar_index + 1]} VSS {POLY_RES} {bar}"
                  for bar_index in range(ratio)]
    if "filter_count" in sizes:
        count = sizes["filter_count"]
        nodes = ["VBP"] + [f"f{index}" for index in range(1, count)] + ["VBP_LPF"]
        lines.append("* gate low-pass: nfets on VDD in series, then a pfet MOSCAP to VDD")
        lines += [device(f"F{index + 1}", nodes[index], "VDD", nodes[index + 1], "VSS", NFET, sizes["filter_w_um"],
                         sizes["filter_l_um"], 1) for index in range(count)]
        lines.append(device("C", "VDD", "VBP_LPF", "VDD", "VDD", PFET, sizes["moscap_w_um"] * sizes["moscap_count"],
                            sizes["moscap_l_um"], sizes["moscap_count"]))
    return "\n".join(lines + [".ends tub_mirror", ""])


def level_mims(design: Design) -> tuple[int, ...]:
    """The columns c whose ring has a MIM to ring c + 1 of the same level, by the design point's MIM topology."""
    if "tub_ccap" not in design.cells or not design.columns:
        return ()
    # imported here: tubrik.size imports this module
    from tubrik.size.candidate import Inverter, Stack
    from tubrik.size.modes import mim_pairs
    stack = Stack(1, design.columns, design.stages, Inverter(**design.cell("tub_inv")))
    return tuple(a for a, b in mim_pairs(stack, design.cell("tub_ccap")["topology"]) if b == a + 1)


def level_columns(design: Design, injected: bool) -> int:
    """Rings of the level cell: two where injected, else the design point's columns."""
    if injected:
        return 2
    if not design.columns:
        raise DesignError(f"{design.path}: [stack] columns missing, which tub_level draws side by side")
    return design.columns


def level_ports(design: Design, injected: bool) -> str:
    stages = design.stages
    nodes = [f"c{column}_n{stage}" for column in range(1, level_columns(design, injected) + 1)
             for stage in range(1, stages + 1)]
    supplies = ["VDD", "VSS"] if injected or "tub_tie" in design.cells else []
    driving = [f"d_n{stage}" for stage in range(1, stages + 1)] if injected else []
    return " ".join(nodes + ["TOP", "BOT", "NB", "PB"] + supplies + driving)


def tub_level(design: Design, command: str, injected: bool = False) -> str:
    """A level's rings (c1, c2, ...) with their ties node to node, or their MIMs (top plate on ring c, bottom plate on
    ring c + 1); injected: two rings tied, ring 1 driven at every stage from d_n."""
    name = "tub_level_inj" if injected else "tub_level"
    stages, columns = design.stages, level_columns(design, injected)
    tied = "tub_tie" in design.cells
    mims = () if injected else level_mims(design)
    lines = [header(name, command),
             f"* a level's {columns} rings, corresponding nodes of neighbours "
             f"{'tied' if tied else 'coupled by MIMs'}; inverter k drives node n_k from n_{{k-1}}"]
    if injected:
        lines.append("* ring 1 injected at every stage: X of stage k AC coupled from d_n_{k-1}, held at DC to c1_n_{k-1}")
    lines.append(f".subckt {name} {level_ports(design, injected)}")
    for stage in range(1, stages + 1):
        before = stage - 1 if stage > 1 else stages
        for column in range(1, columns + 1):
            lines.append(f"X{column}_{stage} c{column}_n{before} c{column}_n{stage} TOP BOT NB PB tub_inv")
        for column in range(1, columns):
            if tied:
                lines.append(f"XT{column}_{stage} c{column}_n{stage} c{column + 1}_n{stage} VDD VSS NB PB TOP BOT "
                             "tub_tie")
            if column in mims:
                lines.append(f"XC{column}_{stage} c{column}_n{stage} c{column + 1}_n{stage} tub_ccap")
        if injected:
            lines.append(f"XI{stage} d_n{before} x{stage} c1_n{stage} c1_n{before} TOP BOT NB PB VDD VSS tub_inj")
    return "\n".join(lines + [f".ends {name}", ""])
