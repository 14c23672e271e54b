import math
from dataclasses import dataclass


def _up(value, grid):
    return -(-value // grid) * grid


@dataclass(frozen=True)
class Frame:
    """Vertical cross-section and column grid of a one-row slice, all in nm."""

    track: int
    height: int
    grid: int

    # rails and taps
    rail_half: int          # rail reaches this far on each side of the cell edge
    tap_via: tuple          # Via1 y range above the VSS edge
    tap_cont: tuple         # Cont y range above the VSS edge
    tap_pad: tuple          # Metal1 pad y range above the VSS edge
    tap_pad_half: int       # half width of a tap pad
    tap_activ: int          # tap strip reaches this far on each side of the edge
    ptap_psd: int           # ptap implant reaches this far
    psd_side: int           # implants reach past the cell sides
    psd_pmos_side: int      # the PMOS implant reaches further, to enclose P+ Activ next to the side
    nwell_side: int
    nwell_top: int          # NWell reaches this far past the VDD edge

    # device rows
    n_bottom: int
    n_top: int              # top of the widest NMOS finger
    nwell_bottom: int
    p_top: int
    p_bottom_max: int       # lowest PMOS bottom that the NWell allows
    p_width_max: int        # widest PMOS finger, clear of the NWell edge and the gate contacts
    psd_bottom: int
    psd_top: int

    # column grid
    half_pitch: int         # gate centre to contacted diffusion centre
    x0: int                 # first diffusion column
    cont: int
    cont_space: int
    cont_activ: int         # Activ enclosure of Cont
    gate_length: int
    gate_activ: int         # poly space to an Activ it does not cross
    endcap: int
    poly_pad_half: int      # poly pad around a gate contact
    m1_pad_half: int        # Metal1 pad of a grid node
    m1_wire_half: int
    m1_space: int
    via: int
    m2_pad_half_x: int
    m2_half: int
    m2_space: int
    levels: tuple           # Metal2 track centres between the rails
    gate_rows: tuple        # levels that take gate contacts, lowest first
    p_narrow_bottom: int    # least PMOS bottom under the upper gate-contact row
    band_half: int          # half of the Metal1-free band of a free track


def make_frame(rules, track, height, n_finger_max):
    """Build the cross-section from the rule table.

    n_finger_max is the widest NMOS finger at one-row height; it places the
    NWell edge and so leaves the rest of the height to the PMOS row.
    """
    grid = rules.grid_nm
    nm = rules.nm

    # rail and tap stack above the VSS edge
    via_bottom = nm("V1_b") // 2
    via_top = via_bottom + nm("V1_a")
    rail_half = via_top + nm("Mn_c")
    pad_bottom = nm("M1_b") // 2
    cont_top = pad_bottom + nm("Cnt_a")
    pad_side = _up(math.isqrt(rules.area_nm2("M1_d") - 1) + 1, 2 * grid)
    pad_side = max(pad_side, nm("V1_a") + 2 * nm("V1_c1"), nm("Cnt_a") + 2 * nm("M1_c1"))
    tap_activ = cont_top + nm("Cnt_c")
    ptap_psd = max(tap_activ + nm("pSD_c1"), cont_top + nm("Cnt_g2"))

    # NMOS row
    n_bottom = max(tap_activ + nm("Act_b"), ptap_psd + nm("pSD_j"), ptap_psd + nm("pSD_d"))
    n_top = n_bottom + n_finger_max
    nwell_bottom = n_top + nm("NW_d")

    # PMOS row, mirrored stack under the VDD edge
    ntap_bottom = height - tap_activ
    ntap_cont_bottom = height - cont_top
    psd_top = min(ntap_bottom - nm("pSD_d1"), ntap_cont_bottom - nm("Cnt_g1"))
    p_top = min(psd_top - nm("pSD_i"), ntap_bottom - nm("Act_b"))
    p_bottom_max = nwell_bottom + nm("NW_c")
    psd_bottom = max(n_top + nm("pSD_j"), nwell_bottom)
    if p_top - p_bottom_max < nm("Act_a"):
        raise ValueError(f"no room for a PMOS finger above an NMOS of {n_finger_max} nm")

    # column grid
    half_pitch = nm("Gat_a") // 2 + nm("Cnt_f") + nm("Cnt_a") // 2
    half_pitch = _up(half_pitch, grid)
    x0 = _up(nm("Act_b") // 2 + nm("Cnt_c") + nm("Cnt_a") // 2, grid)
    poly_pad_half = nm("Cnt_a") // 2 + nm("Cnt_d")
    m1_pad_half = pad_side // 2
    m2_pad_half_x = nm("V1_a") // 2 + nm("Mn_c1")
    m2_half = max(nm("Mn_a"), nm("V1_a") + 2 * nm("Mn_c")) // 2

    # Metal2 tracks clear of both rails
    levels = []
    y = track // 2
    while y + m2_half + nm("Mn_b") + rail_half <= height:
        if y - m2_half - nm("Mn_b") >= rail_half:
            levels.append(y)
        y += track

    # gate contact rows: the first level clear of the widest NMOS, then the next
    low = max(n_top + nm("Cnt_e") + nm("Cnt_a") // 2, n_top + nm("Gat_d") + poly_pad_half)
    rows = [level for level in levels if level >= low][:2]
    if not rows:
        raise ValueError("no room for a row of gate contacts above the NMOS row")
    clear = max(poly_pad_half + nm("Gat_d"), nm("Cnt_a") // 2 + nm("Cnt_e"))
    p_width_max = min(p_top - p_bottom_max, p_top - rows[0] - clear)
    if p_width_max < nm("Act_a"):
        raise ValueError("no room for a PMOS finger above the row of gate contacts")
    upper = rows[1] if len(rows) > 1 else None
    if upper is not None and upper - poly_pad_half - nm("Gat_b") < rows[0] + poly_pad_half:
        rows = rows[:1]
    p_narrow_bottom = None
    if len(rows) > 1 and p_top - (rows[1] + clear) >= nm("Act_a"):
        p_narrow_bottom = max(rows[1] + nm("Cnt_a") // 2 + nm("Cnt_e"),
                              rows[1] + poly_pad_half + nm("Gat_d"))
    else:
        rows = rows[:1]

    return Frame(
        track=track, height=height, grid=grid,
        rail_half=rail_half, tap_via=(via_bottom, via_top), tap_cont=(pad_bottom, cont_top),
        tap_pad=(pad_bottom, pad_bottom + pad_side), tap_pad_half=pad_side // 2,
        tap_activ=tap_activ, ptap_psd=ptap_psd, psd_side=nm("pSD_c1"),
        psd_pmos_side=max(nm("pSD_c1"), nm("pSD_c") - (x0 - nm("Cnt_a") // 2 - nm("Cnt_c"))),
        nwell_side=nm("NW_e"), nwell_top=tap_activ + nm("NW_e"),
        n_bottom=n_bottom, n_top=n_top, nwell_bottom=nwell_bottom,
        p_top=p_top, p_bottom_max=p_bottom_max, p_width_max=p_width_max, psd_bottom=psd_bottom, psd_top=psd_top,
        half_pitch=half_pitch, x0=x0, cont=nm("Cnt_a"), cont_space=nm("Cnt_b"),
        cont_activ=nm("Cnt_c"), gate_length=nm("Gat_a"), gate_activ=nm("Gat_d"), endcap=nm("Gat_c"),
        poly_pad_half=poly_pad_half, m1_pad_half=m1_pad_half,
        m1_wire_half=(nm("V1_a") + 2 * nm("V1_c")) // 2, m1_space=nm("M1_b"), via=nm("V1_a"),
        m2_pad_half_x=m2_pad_half_x, m2_half=m2_half, m2_space=nm("Mn_b"), levels=tuple(levels),
        gate_rows=tuple(rows), p_narrow_bottom=p_narrow_bottom,
        band_half=(nm("M1_a") + 2 * nm("M1_b")) // 2,
    )
