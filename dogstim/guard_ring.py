from dataclasses import dataclass

import klayout.db as db

from dogstim import technology as tech
from dogstim.layout import grown

# Keep every device shape this far inside the tap. A device's outline already holds its implant,
# so the diffusion sits a further implant enclosure away.
CLEARANCE = 400

assert CLEARANCE + tech.IMPLANT_ENCLOSE_DIFF >= tech.DIFF_TO_TAP
assert CLEARANCE + tech.IMPLANT_ENCLOSE_DIFF - tech.HVNTM_ENCLOSE_NDIFF >= tech.IMPLANT_ENCLOSE_DIFF


@dataclass(frozen=True)
class GuardRing:
    kind: str
    width: float = 0.29
    contact_pitch: float = 0.36
    kit: str = tech.KIT

    @property
    def net(self):
        return "VSS" if self.kind == "p" else "VDDH"


def check(params):
    tech.kit_root(params.kit)
    if params.kind not in ("p", "n"):
        raise tech.RuleError("kind", "guard ring",
                             f"unknown ring kind {params.kind!r}, use p (P+ on substrate) or n (N+ in N-well)")
    width = tech.to_nm(params.width, "width")
    pitch = tech.to_nm(params.contact_pitch, "contact_pitch")
    if width < tech.TAP_WIDTH:
        raise tech.RuleError("width", tech.TAP_WIDTH.rule_name,
                             f"ring width {params.width} um is under {tech.TAP_WIDTH / 1000} um")
    if pitch < tech.CONTACT_SIZE + tech.CONTACT_SPACE or pitch < tech.MCON_SIZE + tech.MCON_SPACE:
        raise tech.RuleError("contact_pitch", tech.MCON_SPACE.rule_name,
                             f"contact pitch {params.contact_pitch} um is under the cut spacing")
    return width, pitch


def sides(inner, width):
    """The four sides of a ring as rectangles that overlap at the corners."""
    outer = grown(inner, width)
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def draw_ring(draw, params, inner):
    """Draw a closed, contacted tap ring with closed li and met1 rings around inner."""
    width, pitch = check(params)
    outer = grown(inner, width)
    implant = "psdm" if params.kind == "p" else "nsdm"
    for side in sides(inner, width):
        draw.box("tap", side)
        draw.box("li", side)
        draw.box("met1", side)
    for side in sides(grown(inner, -tech.IMPLANT_ENCLOSE_DIFF), width + 2 * tech.IMPLANT_ENCLOSE_DIFF):
        draw.box(implant, side)

    # CUTS ALONG EACH SIDE
    # Keep cuts out of the corners so that each one has tap beyond it along the side.
    half = tech.CONTACT_SIZE // 2
    middle = width // 2
    corner = width + tech.TAP_ENCLOSE_CONTACT
    runs = [
        ((outer.left + corner, outer.bottom + middle), (outer.right - corner, outer.bottom + middle)),
        ((outer.left + corner, outer.top - middle), (outer.right - corner, outer.top - middle)),
        ((outer.left + middle, outer.bottom + corner), (outer.left + middle, outer.top - corner)),
        ((outer.right - middle, outer.bottom + corner), (outer.right - middle, outer.top - corner)),
    ]
    for (x0, y0), (x1, y1) in runs:
        length = max(x1 - x0, y1 - y0)
        count = max(1, (length - tech.CONTACT_SIZE) // pitch + 1)
        span = (count - 1) * pitch
        start = (length - span) // 2 // tech.GRID * tech.GRID
        for step in range(count):
            offset = start + step * pitch
            x = x0 + offset if y0 == y1 else x0
            y = y0 + offset if x0 == x1 else y0
            draw.rect("licon", x - half, y - half, x + half, y + half)
            draw.rect("mcon", x - half, y - half, x + half, y + half)
    return outer


def draw_markers(draw, params, outer, ndiff=None):
    """Cover a ring and its contents with the thick-oxide marker, the N-well and hvntm."""
    if params.kind == "n":
        well = grown(outer, tech.NWELL_ENCLOSE_NTAP)
        draw.box("nwell", well)
        draw.box("hvi", well)
    else:
        draw.box("hvi", grown(outer, tech.HVI_ENCLOSE))
    if ndiff is not None and not ndiff.is_empty():
        # One merged hvntm over the whole group keeps hvntm.2 out of the gaps between devices
        marker = grown(ndiff.bbox(), tech.HVNTM_ENCLOSE_NDIFF)
        draw.box("hvntm", marker)


def inner_box(content):
    return grown(content, CLEARANCE)


# SECOND RING
# Devices whose drains leave the chip on ELEC or REF get a second closed ring of the other type. The gap
# from the first ring's well or marker is a choice well above the tap and well spacings it must clear.
SECOND_RING_GAP = 1000


def first_ring_extent(first, outer):
    """The outline of a first ring with its well, or with its marker where it has no well."""
    if first.kind == "n":
        return grown(outer, tech.NWELL_ENCLOSE_NTAP)
    return grown(outer, tech.HVI_ENCLOSE)


def draw_second_ring(draw, params, first, first_outer):
    """A closed ring of the other type round a guarded group. An N+ ring sits in an N-well ring only."""
    if params.kind == first.kind:
        raise tech.RuleError("second", "guard ring", "the second ring is of the other type than the first")
    width, _ = check(params)
    inner = grown(first_ring_extent(first, first_outer), SECOND_RING_GAP)
    if params.kind == "n":
        inner = grown(inner, tech.NWELL_ENCLOSE_NTAP)
    outer = draw_ring(draw, params, inner)
    if params.kind == "n":
        well_inner = grown(inner, -tech.NWELL_ENCLOSE_NTAP)
        for side in sides(well_inner, width + 2 * tech.NWELL_ENCLOSE_NTAP):
            draw.box("nwell", side)
        draw.box("hvi", grown(outer, tech.NWELL_ENCLOSE_NTAP))
    else:
        draw.box("hvi", grown(outer, tech.HVI_ENCLOSE))
    return outer
