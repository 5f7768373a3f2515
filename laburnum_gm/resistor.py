from laburnum_gm import tech


def segment_length(length, segments):
    """Length of each of the equal straight xhigh_po segments that make up one resistor of the given length.

    The segments are joined end to end in metal, so each must be a length that the grid and the
    kit's shortest body allow, and together they must make exactly the length asked for.
    """
    if not isinstance(segments, int) or isinstance(segments, bool) or segments < 1:
        raise ValueError(f"segments must be a whole number of 1 or more, not {segments!r}")
    if not isinstance(length, (int, float)) or isinstance(length, bool) or length <= 0:
        raise ValueError(f"resistor length must be a positive number of um, not {length!r}")
    piece = length / segments
    if not tech.on_grid(piece):
        below, above = tech.snap_down(piece), tech.snap_down(piece) + tech.GRID
        raise ValueError(f"L = {length:g} um does not split into {segments} segments on the {tech.GRID} um grid "
                         f"({piece:.6g} um each); {segments} segments make {below * segments:.6g} or "
                         f"{above * segments:.6g} um")
    if piece < tech.XHIGH_PO_LENGTH_MIN - 1e-9:
        raise ValueError(f"segments of {piece:g} um are shorter than the {tech.XHIGH_PO_LENGTH_MIN} um "
                         "xhigh_po body that the kit draws")
    return round(piece, 6)
