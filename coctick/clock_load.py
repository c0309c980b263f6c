"""Clock net loads"""

# Parts that the chip puts on each clock net, besides the block that drives it
PARTS = {"ref_clk": ("pfd", "sampler", "logic", "wire"), "div_clk": ("pfd", "logic", "wire")}
# Input inverter and the stage it drives, (input fins, next fins), of the PFD's ref and div inputs and the sampler's
# clock input, as in spice/pfd.sp and spice/bbpd.sp
PFD_INPUT = (2, 1)
SAMPLER_INPUT = (2, 2)
# The flow puts a clock-tree root buffer on each clock port of the logic; it is written as the kit's BUFx4 cell, a
# 2-fin input pair into a 12-fin output pair, whose output drives the rest of the tree behind a 1 fF wire
LOGIC_INPUT = (2, 12)
LOCAL_WIRE = "{0.15f*cscale*wscale}"
NET_WIRE = "{1f*cscale*wscale}"


class LoadError(ValueError):
    """A load cannot be written for the net or parts given."""


def inverter(name, output, gate, fins, flavour="rvt"):
    """Two device lines of an inverter."""
    return [f"Nmp_{name} {output} {gate} vdd vdd pmos_{flavour} l=20n nfin={fins}",
            f"Nmn_{name} {output} {gate} 0 0 nmos_{flavour} l=20n nfin={fins}"]


def two_stages(name, net, sizes, last_wire):
    """An input inverter on net into a second inverter, each output with its wire."""
    first, second = sizes
    middle, out = f"{name}_a", f"{name}_b"
    return [*inverter(f"{name}_a", middle, net, first), *inverter(f"{name}_b", out, middle, second),
            f"cw_{middle} {middle} 0 {LOCAL_WIRE}", f"cw_{out} {out} 0 {last_wire}"]


def lines(net, present=(), tag=""):
    """Deck lines that load a clock net as the chip does, less the parts the deck holds already.

    net is ref_clk or div_clk, or a copy of one named net plus a suffix (ref_clk_seed1); present names the
    parts the deck has on the net (the PFD and sampler cells, the top level's wire). tag keeps the names of
    several copies in one deck apart.
    """
    kind = next((key for key in PARTS if net == key or net.startswith(f"{key}_")), None)
    if kind is None:
        raise LoadError(f"{net} is not a clock net: {list(PARTS)}")
    unknown = set(present) - set(PARTS[kind])
    if unknown:
        raise LoadError(f"{net} carries no {sorted(unknown)}; its parts are {list(PARTS[kind])}")
    written = [f"* Load {net} as the chip does: {', '.join(part for part in PARTS[kind] if part not in present)}"]
    for part in PARTS[kind]:
        if part in present:
            continue
        name = f"{part}_{net}{tag}"
        if part == "pfd":
            written += two_stages(name, net, PFD_INPUT, LOCAL_WIRE)
        elif part == "sampler":
            written += two_stages(name, net, SAMPLER_INPUT, LOCAL_WIRE)
        elif part == "logic":
            written += two_stages(name, net, LOGIC_INPUT, NET_WIRE)
        else:
            written.append(f"cw_{net}{tag} {net} 0 {NET_WIRE}")
    return written
