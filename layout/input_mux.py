# input_mux layout

from lpf_core import Channel, Drawing, Mos, label_ports, mos, read_devices, snap, write

MUX = read_devices("input_mux")

# Put the signal switches outside and the DAC switches inside, so that each path's pair is
# centred on the row and a linear gradient moves both paths' on-resistance alike. The end dummies
# give the signal switches the same neighbours as the DAC switches, which the centroid alone
# does not.
ROW = [("dummy", None, None, None), ("msp", "inp", "g_sig", "outp"), ("mdp", "dacp", "g_dac", "outp"),
       ("mdn", "dacn", "g_dac", "outn"), ("msn", "inn", "g_sig", "outn"), ("dummy", None, None, None)]
NETS = ["vss", "g_sig", "g_dac", "inp", "dacp", "dacn", "inn", "outp", "outn"]
PORTS = ["inp", "inn", "dacp", "dacn", "outp", "outn", "g_sig", "g_dac", "vss"]
GAP = 2.0


def build():
    drawing = Drawing("input_mux")
    channel = Channel(drawing, 0.0, NETS)
    xc = 2.0
    tap = channel.top + 1.0
    y = tap + 4.0

    # Place the switches and the one-finger dummies
    switch = MUX["msp"]
    x = xc
    devices = []
    for name, drain, gate, source in ROW:
        if drain is None:
            device = Mos(drawing, "nmosHV", x, y, snap(switch["w"] / switch["ng"]), switch["l"], 1)
            device.connect("vss", "vss", "vss")
        else:
            device = mos(drawing, name, MUX, x, y)
            device.connect(source, drain, gate)
        devices.append(device)
        x += device.width + GAP
    right = x - GAP
    drawing.pcell("ptap1", xc - 1.5, tap, w=f"{snap(right - xc + 3.0):g}u", l="1u")
    channel.drop("vss", xc - 1.0, tap + 0.5)
    drawing.box("ThickGateOx", xc - 1.0, y - 2.2, right + 1.0, y + devices[1].finger + 1.3)

    # Bring every terminal down to the channel
    # A dummy is too narrow for three drops, so its bars share one wire at its centre.
    for device, (_, drain, _, _) in zip(devices, ROW):
        fractions = (0.2, 0.5, 0.8) if drain else (0.5, 0.5, 0.5)
        for terminal, fraction in zip("gds", fractions):
            channel.drop(device.nets[terminal], device.at(fraction, terminal), device.bars[terminal])
    channel.finish()
    label_ports(drawing, channel, PORTS)
    return drawing


if __name__ == "__main__":
    write("input_mux", build)
