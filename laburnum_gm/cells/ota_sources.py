from dataclasses import dataclass

PORTS = ("z", "zb", "s", "vb_out", "vb_tail", "vdd", "vss")


@dataclass(frozen=True)
class Source:
    name: str
    drain: str
    gate: str
    units: int


def sources(ota):
    """M1 on z and M2 on zb from vb_out, and the tail M3 on s from vb_tail, in units of one source device.

    Each device is a DTMOS pfet whose well is its gate, so the layout gives every device a well of its own.
    """
    return [
        Source("M1", "z", "vb_out", ota["output_units"]),
        Source("M2", "zb", "vb_out", ota["output_units"]),
        Source("M3", "s", "vb_tail", ota["tail_units"]),
    ]
