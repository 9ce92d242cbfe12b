"""Row template of the library, derived from the rule table.

The template fixes the routing grid, the row, the rails and the bands in
which devices and ties sit. Every cell is drawn against one Template, so
its edges are the same strip of wells, implants and rails and any two cells
abut. doc/template.md states each number with its derivation.
"""

import math
from dataclasses import dataclass

from ocelx import rules as rule_table

GRID = 0.005

# Routing pitches of the kit's technology LEF (Metal1 horizontal, Metal2
# vertical). We adopt them so that the router's tracks land on our pins.
KIT_PITCH = {"Metal1": 0.42, "Metal2": 0.48}

# Chosen numbers, each checked against the rules in derive()
ROW_TRACKS = 12
NWELL_TRACK = 5
RAIL_WIDTH = 0.48


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 4)


def snap_down(value):
    return round(math.floor(round(value / GRID, 6)) * GRID, 4)


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    grid: float
    horizontal_pitch: float
    horizontal_pitch_min: float
    vertical_pitch: float
    vertical_pitch_min: float
    site_width: float
    vertical_track_offset: float
    row_tracks: int
    row_height: float
    rail_width: float
    pin_tracks: tuple
    nmos_wiring_track: int
    pmos_wiring_track: int
    nwell_edge: float
    psd_edge: float
    nmos_band: tuple
    pmos_band: tuple
    ntap_band: tuple
    ptap_band: tuple
    side_margin: float
    gate_length: float
    min_width: float
    end_extension: float
    contacted_gate_space: float
    plain_gate_space: float
    diffusion_break: float
    tap_sites: int
    tap_pitch_max: float

    def track_y(self, track):
        return round(track * self.horizontal_pitch, 4)

    def track_x(self, track):
        return round(self.vertical_track_offset + track * self.vertical_pitch, 4)

    def width(self, sites):
        return round(sites * self.site_width, 4)


def derive(rules=None):
    rules = rules or rule_table.load()

    # Routing grid
    horizontal_min = snap_up(rules.V1_a + 2 * rules.V1_c + rules.M1_b)
    vertical_min = snap_up(max(
        rules.V1_a + 2 * rules.V1_c1 + rules.M1_b,
        rules.V1_a + 2 * rules.M2_c + rules.M2_b,
        rules.M2_a + rules.M2_b,
        rules.V1_a + rules.V1_b,
    ))
    horizontal_pitch = KIT_PITCH["Metal1"]
    vertical_pitch = KIT_PITCH["Metal2"]
    if horizontal_pitch < horizontal_min or vertical_pitch < vertical_min:
        raise TemplateError("the kit's routing pitch is below the rule minimum")
    row_height = round(ROW_TRACKS * horizontal_pitch, 4)
    half_rail = RAIL_WIDTH / 2

    # Pin tracks keep M1.e from the wide rails
    pin_tracks = tuple(
        track for track in range(1, ROW_TRACKS)
        if track * horizontal_pitch - rules.M1_a / 2 - half_rail >= rules.M1_e - 1e-9
        and row_height - half_rail - track * horizontal_pitch - rules.M1_a / 2 >= rules.M1_e - 1e-9
    )

    # Device bands
    nwell_edge = round(NWELL_TRACK * horizontal_pitch, 4)
    nmos_low = snap_up(max(rules.TGO_c, half_rail + rules.M1_b - rules.Cnt_c))
    nmos_band = (nmos_low, round(nwell_edge - rules.NW_d1, 4))
    pmos_high = snap_down(min(row_height - rules.NW_c1,
                              row_height - half_rail - rules.M1_b + rules.Cnt_c))
    pmos_band = (round(nwell_edge + rules.NW_c1, 4), pmos_high)
    ntap_band = (round(nwell_edge + rules.NW_e1, 4), round(row_height - rules.NW_e1, 4))
    ptap_band = (snap_up(max(rules.TGO_a, nmos_low)), round(nwell_edge - rules.NW_f1, 4))
    min_width = round(rules.Cnt_a + 2 * rules.Cnt_c, 4)
    for low, high in (nmos_band, pmos_band, ntap_band, ptap_band):
        if high - low < min_width - 1e-9:
            raise TemplateError(f"band {low}..{high} cannot hold a contacted device")

    # pSD edge between the bands
    psd_edge = nwell_edge
    if not (nmos_band[1] + rules.pSD_j1 <= psd_edge + 1e-9
            and psd_edge <= pmos_band[0] - rules.pSD_i1 + 1e-9):
        raise TemplateError("pSD edge breaks pSD.i1 or pSD.j1")

    # Wiring tracks beside the smallest devices
    nmos_contact_top = nmos_low + rules.Cnt_c + rules.Cnt_a
    pmos_contact_bottom = pmos_high - rules.Cnt_c - rules.Cnt_a
    nmos_wiring_track = min(
        track for track in range(ROW_TRACKS)
        if track * horizontal_pitch - rules.M1_a / 2 >= nmos_contact_top + rules.M1_b - 1e-9)
    pmos_wiring_track = max(
        track for track in range(ROW_TRACKS)
        if track * horizontal_pitch + rules.M1_a / 2 <= pmos_contact_bottom - rules.M1_b + 1e-9)

    # Gate stack spacing
    end_extension = round(max(rules.Act_c, rules.Cnt_f + rules.Cnt_a + rules.Cnt_c), 4)
    contacted_gate_space = round(2 * rules.Cnt_f + rules.Cnt_a, 4)
    plain_gate_space = round(max(rules.Gat_b, rules.Gat_b1), 4)
    diffusion_break = round(max(rules.Act_b, rules.M1_b - 2 * rules.Cnt_c + 2 * rules.M1_c1), 4)
    side_margin = snap_up(max(rules.Act_b, rules.M1_b, rules.Gat_b, rules.M2_b) / 2)

    # Tap cell and tap spacing
    tap_sites = math.ceil(round((2 * rules.NW_e1 + min_width) / vertical_pitch, 6))
    tap_pitch_max = round(
        math.floor(round(2 * min(rules.LU_a, rules.LU_b) / vertical_pitch, 6)) * vertical_pitch, 4)

    return Template(
        grid=GRID,
        horizontal_pitch=horizontal_pitch,
        horizontal_pitch_min=horizontal_min,
        vertical_pitch=vertical_pitch,
        vertical_pitch_min=vertical_min,
        site_width=vertical_pitch,
        vertical_track_offset=round(vertical_pitch / 2, 4),
        row_tracks=ROW_TRACKS,
        row_height=row_height,
        rail_width=RAIL_WIDTH,
        pin_tracks=pin_tracks,
        nmos_wiring_track=nmos_wiring_track,
        pmos_wiring_track=pmos_wiring_track,
        nwell_edge=nwell_edge,
        psd_edge=psd_edge,
        nmos_band=nmos_band,
        pmos_band=pmos_band,
        ntap_band=ntap_band,
        ptap_band=ptap_band,
        side_margin=side_margin,
        gate_length=rules.Gat_a3,
        min_width=min_width,
        end_extension=end_extension,
        contacted_gate_space=contacted_gate_space,
        plain_gate_space=plain_gate_space,
        diffusion_break=diffusion_break,
        tap_sites=tap_sites,
        tap_pitch_max=tap_pitch_max,
    )
