"""The 8-track row template: site, tracks, rails, wells, implants and diffusion bands.

Every value is derived here once from the kit's rules and pitches, in 5 nm units, and
every generator reads it from here. Where the template makes a choice inside a window
that the rules leave open, the window is computed and the choice is checked against it.
"""

from dataclasses import dataclass

from gd8 import tech as techmod

RAIL_WIDTH_UM = 0.28
TRACK_COUNT = 8


@dataclass(frozen=True)
class Template:
    site_width: int
    row_height: int
    m1_pitch: int
    m2_pitch: int
    m2_offset: int
    tracks: tuple
    rail_width: int
    contact: int
    contact_activ: int
    contact_gate: int
    contact_poly_activ: int
    poly_contact: int
    pad_half: int
    nmos_bottom: int
    pmos_top: int
    nmos_max_width: int
    pmos_max_width: int
    well_edge: int
    well_window: tuple
    nwell_top: int
    nwell_overhang: int
    psd_top: int
    activ_margin: int
    pmos_margin: int
    poly_margin: int
    m1_margin: int
    m2_margin: int
    tie_height: int
    tie_psd_inset: int
    ptie: tuple
    ntie: tuple
    tap_psd_bottom: int
    tap_sites: int

    @property
    def contacted_width(self):
        return self.contact + 2 * self.contact_activ

    def track_y(self, k):
        return self.tracks[k]

    def m2_tracks(self, width):
        return [x for x in range(self.m2_offset, width, self.m2_pitch)]


def build(tech):
    metal1 = tech.metal("Metal1")
    metal2 = tech.metal("Metal2")
    if metal1.direction != "horizontal" or metal2.direction != "vertical":
        raise techmod.TechError(f"{tech.lef_file}: Metal1 must run horizontally and Metal2 vertically")

    # grid
    site_width = metal2.pitch
    row_height = TRACK_COUNT * metal1.pitch
    tracks = tuple(k * metal1.pitch for k in range(TRACK_COUNT + 1))
    m2_offset = metal2.pitch // 2

    # rails
    rail_width = techmod.to_units(RAIL_WIDTH_UM, "rail width")
    wire = tech.rule("M1.a")
    if rail_width >= tech.rule("M1.e_w"):
        raise techmod.TechError("rail reaches the wide-metal spacing of M1.e")
    if rail_width // 2 + tech.rule("M1.b") > tracks[1] - wire // 2:
        raise techmod.TechError("rail is closer than M1.b to the first track")

    # contacts
    contact = tech.rule("Cnt.a")
    contact_activ = tech.rule("Cnt.c")
    contact_gate = tech.rule("Cnt.f")
    contact_poly_activ = tech.rule("Cnt.e")
    poly_contact = tech.rule("Cnt.d")
    pad_half = contact // 2 + poly_contact

    # diffusion bands
    # The outermost contacts sit on tracks 1 and 7; a gate contact on track 3 or 4
    # must stay Cnt.e clear of both bands, which bounds each band's width.
    nmos_bottom = tracks[1] - contact // 2 - contact_activ
    pmos_top = tracks[7] + contact // 2 + contact_activ
    pad_clearance = contact // 2 + contact_poly_activ
    nmos_top_max = tracks[3] - pad_clearance
    pmos_bottom_min = tracks[4] + pad_clearance
    nmos_max_width = nmos_top_max - nmos_bottom
    pmos_max_width = pmos_top - pmos_bottom_min

    # upper pSD edge
    psd_top = max(row_height, pmos_top + tech.rule("pSD.i"))

    # ties in the tap cell
    # The tap carries pSD across its whole width along the VDD edge, pSD.a high and
    # ending where the logic cells' pSD ends. Without it, where taps of two rows meet
    # corner to corner, the rows' pSD is joined only by the 0.06 um that both draw past
    # the rail. The NWell tie moves down to keep pSD.d1 and Cnt.g1 from that strip.
    tie_height = contact + 2 * contact_activ
    ptie = (nmos_bottom, nmos_bottom + tie_height, tracks[1])
    tap_psd_bottom = psd_top - tech.rule("pSD.a")
    ntie_top = tap_psd_bottom - tech.rule("pSD.d1")
    ntie_contact = ntie_top - contact_activ - contact // 2
    if tap_psd_bottom - (ntie_contact + contact // 2) < tech.rule("Cnt.g1"):
        raise techmod.TechError("the tap's NWell tie contact is closer than Cnt.g1 to its pSD")
    ntie = (ntie_top - tie_height, ntie_top, ntie_contact)

    # well and implant edge
    low = max(
        nmos_top_max + tech.rule("NW.d"),
        ptie[1] + tech.rule("NW.f"),
        nmos_top_max + tech.rule("pSD.j"),
        nmos_top_max + tech.rule("pSD.d"),
    )
    high = min(
        pmos_bottom_min - tech.rule("NW.c"),
        ntie[0] - tech.rule("NW.e"),
        pmos_bottom_min - tech.rule("pSD.c"),
    )
    if low > high:
        raise techmod.TechError(f"no legal NWell and pSD edge between {low} and {high}")
    well_edge = (low + high) // 2

    # horizontal margins, half of each spacing rule so that neighbours abut
    def half_up(value):
        return (value + 1) // 2

    activ_margin = half_up(tech.rule("Act.b"))
    return Template(
        site_width=site_width,
        row_height=row_height,
        m1_pitch=metal1.pitch,
        m2_pitch=metal2.pitch,
        m2_offset=m2_offset,
        tracks=tracks,
        rail_width=rail_width,
        contact=contact,
        contact_activ=contact_activ,
        contact_gate=contact_gate,
        contact_poly_activ=contact_poly_activ,
        poly_contact=poly_contact,
        pad_half=pad_half,
        nmos_bottom=nmos_bottom,
        pmos_top=pmos_top,
        nmos_max_width=nmos_max_width,
        pmos_max_width=pmos_max_width,
        well_edge=well_edge,
        well_window=(low, high),
        nwell_top=row_height + tech.rule("NW.c"),
        nwell_overhang=tech.rule("NW.e"),
        psd_top=psd_top,
        activ_margin=activ_margin,
        # PMOS diffusion keeps pSD.c from the edge too, since the tap beside it has no pSD there
        pmos_margin=max(activ_margin, tech.rule("pSD.c")),
        poly_margin=half_up(tech.rule("Gat.b")),
        m1_margin=half_up(tech.rule("M1.b")),
        m2_margin=half_up(tech.rule("M2.b")),
        tie_height=tie_height,
        tie_psd_inset=max(tech.rule("pSD.d") - activ_margin, half_up(tech.rule("pSD.b"))),
        ptie=ptie,
        ntie=ntie,
        tap_psd_bottom=tap_psd_bottom,
        tap_sites=2,
    )
