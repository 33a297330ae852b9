# master_filter layout

from lpf_core import Channel, Drawing, capacitor, label_ports, read_devices, resistor_chain, snap, write

FILTER = read_devices("master_filter")
# Split each resistor into straight segments. An even count keeps both ends at the top.
SEGMENTS = 8
NETS = ["vss", "in", "mid", "out"]
PORTS = ["in", "out", "vss"]


def build():
    drawing = Drawing("master_filter")
    xc = 2.0
    tap = 0.0
    y = tap + 3.0

    # Place both resistors' segments in one row over a substrate tap
    # The filter carries no DC current and sits outside the master's loop, so its values set
    # only ripple and delay. Nothing in it is matched.
    chains = {}
    x = xc
    for name in ("r1", "r2"):
        device = FILTER[name]
        segment = snap(device["l"] / SEGMENTS)
        chains[name], x = resistor_chain(drawing, x, y, device["w"], segment, SEGMENTS, f"{name}_")
        x += 1.5
    drawing.pcell("ptap1", xc - 1.5, tap, w=f"{snap(x - xc):g}u", l="1u")

    # Place the capacitors with their tops level with the resistors'
    top = y + segment
    channel = Channel(drawing, top + 5.6, NETS)
    x += 3.0
    for name, top_net, bottom_net in (("c1", "mid", "vss"), ("c2", "out", "vss")):
        size = FILTER[name]["w"]
        top_point, bottom_point = capacitor(drawing, x, top - size, size, top_net, bottom_net, +1)
        channel.drop(top_net, *top_point, layer="Metal4")
        channel.drop(bottom_net, *bottom_point, layer="Metal4")
        x += size + 6.0

    # Bring the resistor ends and the tap up to the channel
    for name, (first, last) in (("r1", ("in", "mid")), ("r2", ("mid", "out"))):
        channel.drop(first, *chains[name][0][1])
        channel.drop(last, *chains[name][-1][1])
    channel.drop("vss", xc - 1.0, tap + 0.5)
    channel.finish()
    label_ports(drawing, channel, PORTS)
    return drawing


if __name__ == "__main__":
    write("master_filter", build)
