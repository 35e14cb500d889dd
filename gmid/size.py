"""Device sizing from gm/ID, L and a bandwidth or transconductance target."""

import math
from dataclasses import dataclass

from gmid.table import TableError

# fT must be at least this multiple of the frequency that matters to the device
FT_RATIO = 10
# narrower devices of all three kinds have no model bin
MIN_WIDTH = 0.42
TOLERANCE = 1e-6
ITERATIONS = 50


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sizing:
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
    """Size one device from gm, or from fu into cload including its own drain capacitance."""
    if gm is not None and (fu is not None or cload is not None):
        raise SizingError("give either gm, or fu and cload, not both")
    if gm is None and (fu is None or cload is None):
        raise SizingError("give gm, or both fu and cload")
    if f_matter is None:
        if fu is None:
            raise SizingError("f_matter is needed when gm is given")
        f_matter = fu

    def look(quantity):
        return table.lookup(quantity, L=L, gm_id=gm_id, vds=vds, vsb=vsb)

    id_w = look("id_w")
    cdd_w = look("cdd_w")
    cgg_w = look("cgg_w")
    gm_cgg = look("gm_cgg")
    ft = gm_cgg / (2 * math.pi)
    if ft < FT_RATIO * f_matter:
        raise SizingError(f"{table.device} at gm/ID={gm_id:g} L={L:g}: fT is {ft / 1e6:.4g} MHz, "
                          f"below {FT_RATIO} x {f_matter / 1e6:.4g} MHz")

    # self-loading: the drain capacitance grows with W, so gm is found again for the new load
    iterations = 0
    if gm is None:
        cdd = 0.0
        for iterations in range(1, ITERATIONS + 1):
            gm = 2 * math.pi * fu * (cload + cdd)
            width = gm / gm_id / id_w
            updated = cdd_w * width
            if abs(updated - cdd) <= TOLERANCE * (cload + updated):
                cdd = updated
                gm = 2 * math.pi * fu * (cload + cdd)
                break
            cdd = updated
        else:
            raise SizingError(f"{table.device} at gm/ID={gm_id:g} L={L:g}: drain self-loading "
                              f"did not converge in {ITERATIONS} iterations "
                              f"(2 pi fu Cdd/W = {2 * math.pi * fu * cdd_w:.3g} A/V/um against "
                              f"gm/W = {gm_id * id_w:.3g})")

    current = gm / gm_id
    width = current / id_w
    if width < MIN_WIDTH:
        raise SizingError(f"{table.device}: W={width:.3g} um is below the kit's {MIN_WIDTH} um")
    return Sizing(device=table.device, w=width, l=L, id=current, gm=gm, gm_id=gm_id, ft=ft,
                  gm_gds=look("gm_gds"), vgs=look("vgs"), vds=vds, vsb=vsb,
                  cdd=cdd_w * width, cgg=cgg_w * width, iterations=iterations)


def describe(name, sizing):
    """One line for a block's sizing script."""
    return (f"{name}  W={sizing.w:.2f}u L={sizing.l:g}u gm/ID={sizing.gm_id:.3g} "
            f"ID={sizing.id * 1e6:.2f}uA")


__all__ = ["Sizing", "SizingError", "TableError", "describe", "size"]
