"""Device sizing from gm/ID, L and a transconductance or bandwidth target.

The flow is that of Jespers and Murmann, Systematic Design of Analog CMOS Circuits,
chapter 3: de-normalisation from gm/ID and ID/W (section 3.1.3), the fan-out bound
fT/fu >= 10 (section 3.1.1), and iteration for drain self-loading (section 3.1.7).
"""

import math
from dataclasses import dataclass

from gmid.table import TableError

# fT must be at least this multiple of the frequency that matters to the device
FT_RATIO = 10
TOLERANCE = 1e-7
ITERATIONS = 200


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sizing:
    """One sized device, a single nf=1 instance of width w."""

    device: str
    w: float        # um
    l: float        # um
    id: float       # A
    gm: float       # S
    gm_id: float    # 1/V
    ft: float       # Hz
    gm_gds: float
    vgs: float      # V, magnitude
    vds: float
    vsb: float
    cdd: float      # F
    cgg: float      # F
    iterations: int


def size(table, gm_id, L, gm=None, fu=None, cload=None, f_matter=None, vds=0.9, vsb=0.0):
    """Size one device at gm/ID (1/V), L (um), VDS and VSB (V, magnitudes).

    Either gm (S) is given, or fu (Hz) into cload (F), in which case the device's own drain
    capacitance is added to cload and gm is found again until W settles. fT must be at least
    FT_RATIO times f_matter (Hz), which defaults to fu. Because ID/W depends on W, every
    pass looks the table up at the width found so far, and at the table's widest W beyond
    it, where the narrow-width effect has died out. The kit's nf>1 devices do not behave
    as nf separate fingers, so the result is one nf=1 device; a wide device is split into
    repeated instances only where the table still holds at their width.
    Raises SizingError when the target cannot be met and TableError outside the table.
    """
    if gm is not None and (fu is not None or cload is not None):
        raise SizingError("give either gm, or fu and cload, not both")
    if gm is None and (fu is None or cload is None):
        raise SizingError("give gm, or both fu and cload")
    if f_matter is None:
        if fu is None:
            raise SizingError("f_matter is needed when gm is given")
        f_matter = fu
    for name, value in (("gm", gm), ("fu", fu), ("f_matter", f_matter)):
        if value is not None and not (math.isfinite(value) and value > 0):
            raise SizingError(f"{name} must be positive, not {value}")
    if cload is not None and not (math.isfinite(cload) and cload >= 0):
        raise SizingError(f"cload must not be negative, not {cload}")

    def look(quantity, width):
        return table.lookup(quantity, L=L, gm_id=gm_id, vds=vds, vsb=vsb,
                            w=min(width, table.widest))

    where = f"{table.device} at gm/ID={gm_id:g} L={L:g}"
    narrowest = float(table.axes["w"][0])

    # self-loading, starting at the widest W: each pass maps W to target / (gm/ID ID/W), all
    # looked up at W. ID/W can rise with W nearly as fast as W (nfet_01v8 from 3 to 4 um at
    # L 0.175) and steps across the bin edges that the tables hold from both sides
    # (gmid.sweep), so the passes can circle the answer (10 of 2550 sizings at typical did,
    # for 200 passes); once they have been on both sides of it, they halve that bracket.
    width = table.widest
    below = above = None
    for iterations in range(1, ITERATIONS + 1):
        id_w = look("id_w", width)
        cdd_w = look("cdd_w", width)
        if gm is None:
            loading = 2 * math.pi * fu * cdd_w / (gm_id * id_w)
            if loading >= 1:
                raise SizingError(f"{where}: the drain capacitance alone holds fu below "
                                  f"{fu / 1e6:.4g} MHz (2 pi fu Cdd/W is {loading:.3g} of gm/W)")
            target = 2 * math.pi * fu * (cload + cdd_w * width)
        else:
            target = gm
        updated = target / gm_id / id_w
        if updated < narrowest * (1 - 1e-9) and width <= narrowest * (1 + 1e-9):
            raise SizingError(f"{where}: W={updated:.3g} um is narrower than the narrowest "
                              f"swept, {narrowest:g} um")
        if abs(updated - width) <= TOLERANCE * updated:
            width = updated
            break
        if updated > width:
            below = width if below is None else max(below, width)
        else:
            above = width if above is None else min(above, width)
        if below is None or above is None:
            width = max(updated, narrowest)
        elif above - below <= TOLERANCE * above:
            # no W maps onto itself, as at a step in the models: the step's W
            break
        else:
            width = math.sqrt(below * above)
    else:
        raise SizingError(f"{where}: W did not settle in {ITERATIONS} passes (last {width:.4g} um)")

    current = target / gm_id
    ft = look("gm_cgg", width) / (2 * math.pi)
    if ft < FT_RATIO * f_matter:
        raise SizingError(f"{where}: fT is {ft / 1e6:.4g} MHz, below {FT_RATIO} x "
                          f"{f_matter / 1e6:.4g} MHz")
    return Sizing(device=table.device, w=width, l=L, id=current, gm=target, gm_id=gm_id, ft=ft,
                  gm_gds=look("gm_gds", width), vgs=look("vgs", width), vds=vds, vsb=vsb,
                  cdd=look("cdd_w", width) * width, cgg=look("cgg_w", width) * width,
                  iterations=iterations)


def describe(name, sizing):
    """One line for a block's sizing script, in the form of the netlist's comment."""
    return (f"{name}  W={sizing.w:.2f}u L={sizing.l:g}u "
            f"gm/ID={sizing.gm_id:.3g} ID={sizing.id * 1e6:.2f}uA "
            f"VGS={sizing.vgs:.3f} fT={sizing.ft / 1e9:.3g}GHz gm/gds={sizing.gm_gds:.3g}")


__all__ = ["Sizing", "SizingError", "TableError", "describe", "size"]
