# ============================================================================
# mim_array.py: common-centroid cap_mim_m3_1 unit array
# ============================================================================

import math
from dataclasses import dataclass, field

import hdl21 as h
from sky130_hdl21 import Sky130MimParams
from sky130_hdl21.primitives import MIM_M3

from drover import tech
from drover.magic import LayoutError, MagicScript


@dataclass(frozen=True)
class Site:
    top: str
    bottom: str
    track: int
    kind: str


# Unit geometry, relative to the lower-left corner of capm
TAB          = 0.60    # met3 below capm that carries the via2 to the track
TOP_INSET    = 0.30    # met4 top-plate landing inside capm
CONTACT_IN   = 0.50    # capm contact inside capm
TRACK_WIDTH  = 0.40
TRACK_PITCH  = 2.00
BUS_HEIGHT   = 2.00    # met5 summing buses over each row
STRAP_WIDTH  = 6.00
BUS_FIRST    = 1.00    # met3 buses under the array, from the bottom edge
BUS_PITCH    = 1.60
BUS_WIDTH    = 1.00
LINE_REACH   = 1.00    # met4 top-bus line past the plates it runs beside


def _ceil_to(value, step):
    return round(math.ceil(round(value / step, 6)) * step, 3)


@dataclass
class MimArray:
    """Active sites inside a full ring of dummy units.

    sites maps (column, row) of the active area, origin at its lower left,
    to a Site; empty places are not allowed. Every active column carries
    `tracks` met2 tracks of one length; a track no site uses is grounded.
    seam, where given, is an active column of ground dummies with the P
    side left of it and the N side right of it. Each side's summing bus
    then runs through every row and its top bus through every row that
    holds one of its DAC units, so no bus crosses to the other side.
    """

    name: str
    columns: int
    rows: int
    sites: dict
    unit: float = 10.0
    tracks: int = 5
    ground: str = "VSSA"
    summing: tuple = ("SUMP", "SUMN")
    tops: tuple = ()
    bottom_buses: tuple = ("OUTN", "OUTP")
    ports: tuple = ()
    seam: int = None
    pitch_x: float = field(init=False)
    pitch_y: float = field(init=False)

    def __post_init__(self):
        for name, value in (("columns", self.columns), ("rows", self.rows),
                            ("tracks", self.tracks)):
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise LayoutError(f"{name} must be a positive whole number, got {value!r}")
        if not isinstance(self.unit, (int, float)) or self.unit < tech.RULES["capm.1"]:
            raise LayoutError(
                f"unit {self.unit!r} um is under the capm.1 width of {tech.RULES['capm.1']} um")
        if not tech.on_grid(self.unit):
            raise LayoutError(f"unit {self.unit} um is off the {tech.GRID} um grid")
        expected = {(c, r) for c in range(self.columns) for r in range(self.rows)}
        if set(self.sites) != expected:
            missing = sorted(expected - set(self.sites))[:3]
            extra = sorted(set(self.sites) - expected)[:3]
            raise LayoutError(f"sites do not fill the active area: missing {missing}, extra {extra}")
        for place, site in self.sites.items():
            if not (isinstance(site.track, int) and 0 <= site.track < self.tracks):
                raise LayoutError(f"site {place} track {site.track!r} is not in 0..{self.tracks - 1}")
            if site.top not in self.summing + self.tops + (self.ground,):
                raise LayoutError(f"site {place} top plate {site.top!r} is not a summing bus, a top bus or ground")
        if len(self.tops) not in (0, 2):
            raise LayoutError(f"tops names a P and an N top-plate bus or none, not {self.tops!r}")
        if self.seam is not None:
            self._check_sides()
        self._check_tracks()

        plate = self.unit + 2 * tech.RULES["capm.3"]
        self.pitch_x = _ceil_to(plate + tech.RULES["capm.2b"], 0.2)
        self.pitch_y = _ceil_to(self.unit + TAB + tech.MIM_FOREIGN_MET3, 0.2)
        span = TRACK_PITCH * (self.tracks - 1) + TRACK_WIDTH
        if span > self.unit - 2 * 0.2:
            raise LayoutError(f"{self.tracks} tracks do not fit under a {self.unit} um unit")

    # ------------------------------------------------------------------
    # Nets and tracks
    # ------------------------------------------------------------------

    def _check_tracks(self):
        for column in range(self.columns):
            for track in range(self.tracks):
                nets = {site.bottom for (c, r), site in self.sites.items()
                        if c == column and site.track == track}
                if len(nets) > 1:
                    raise LayoutError(
                        f"column {column} track {track} is shared by nets {sorted(nets)}")

    def _check_sides(self):
        if not (isinstance(self.seam, int) and 0 < self.seam < self.columns - 1):
            raise LayoutError(f"seam {self.seam!r} is not an inner column")
        for (c, r), site in self.sites.items():
            if c == self.seam:
                allowed = (self.ground,)
            else:
                side = self.side_of(c)
                allowed = (self.summing[side], self.ground) + ((self.tops[side],) if self.tops else ())
            if site.top not in allowed or (c == self.seam and site.bottom != self.ground):
                raise LayoutError(f"site {(c, r)} top plate {site.top!r} is on the wrong side of the seam")

    def side_of(self, column):
        """0 for a column of the P side, 1 for the N side."""
        return 0 if column < self.seam else 1

    def side_columns(self, side):
        return range(0, self.seam) if side == 0 else range(self.seam + 1, self.columns)

    def bus_index(self, net):
        """Met5 bus of a top-plate net: 0 for the P side, 1 for the N side,
        or with a seam 0 for the summing nets and 1 for the top nets."""
        for names in (self.summing, self.tops):
            if net in names:
                if self.seam is not None:
                    return 0 if names is self.summing else 1
                return names.index(net)
        return None

    def track_net(self, column, track):
        """Net of one met2 track; active columns only."""
        for (c, r), site in self.sites.items():
            if c == column and site.track == track:
                return site.bottom
        return self.ground

    def element_nets(self):
        buses = set(self.bottom_buses) | {self.ground}
        return sorted({s.bottom for s in self.sites.values()} - buses)

    # ------------------------------------------------------------------
    # Geometry
    # ------------------------------------------------------------------

    def origin(self, ring_column, ring_row):
        """Lower-left corner of capm, in ring coordinates (ring at 0)."""
        x = 0.5 + ring_column * self.pitch_x
        y = self.ground_band[1] + TAB + ring_row * self.pitch_y
        return round(x, 3), round(y, 3)

    def track_x(self, ring_column, track):
        x, _ = self.origin(ring_column, 0)
        offset = (self.unit - TRACK_PITCH * (self.tracks - 1)) / 2
        return round(x + offset + TRACK_PITCH * track, 3)

    @property
    def ground_band(self):
        """Metal3 band under the ring, above the bottom buses."""
        bottom = self.bottom_bus(len(self.bottom_buses))[0]
        return bottom, bottom + 1.2

    def bottom_bus_span(self, net):
        """x1, x2 of a bottom bus: the whole active width, or with a seam
        the active columns of the bus's own side."""
        columns = range(self.columns)
        if self.seam is not None:
            sides = {self.side_of(c) for (c, _), site in self.sites.items() if site.bottom == net and c != self.seam}
            if len(sides) != 1:
                raise LayoutError(f"bottom bus {net} serves {len(sides)} sides of the seam")
            columns = self.side_columns(sides.pop())
        return self.origin(columns[0] + 1, 0)[0], self.origin(columns[-1] + 1, 0)[0] + self.unit

    def bottom_bus(self, index):
        y = BUS_FIRST + BUS_PITCH * index
        return round(y, 3), round(y + BUS_WIDTH, 3)

    def gap_x(self, column):
        """Centre of the gap left of active column (column may be columns)."""
        x, _ = self.origin(column + 1, 0)
        return round(x - (self.pitch_x - self.unit) / 2, 3)

    def side_span(self, side):
        """x of the gap centres at the two ends of one side."""
        columns = self.side_columns(side)
        return self.gap_x(columns[0]), self.gap_x(columns[-1] + 1)

    def _split_segments(self):
        found = {}
        via_half = tech.CONTACT["via4"] / 2 + 0.12
        straps = (self.origin(0, 0)[0] + (self.unit - STRAP_WIDTH) / 2,
                  self.origin(self.ring_columns - 1, 0)[0] + (self.unit + STRAP_WIDTH) / 2)
        for r in range(self.rows):
            for side in (0, 1):
                x1, x2 = self.side_span(side)
                x1, x2 = round(x1 - via_half, 3), round(x2 + via_half, 3)
                columns = self.side_columns(side)
                summing = self.summing[side]
                if side == 0:
                    found.setdefault((r, 0), []).append((summing, round(straps[0], 3), x2))
                else:
                    found.setdefault((r, 0), []).append((summing, x1, round(straps[1], 3)))
                if self.tops and any(self.sites[(c, r)].top == self.tops[side] for c in columns):
                    found.setdefault((r, 1), []).append((self.tops[side], x1, x2))
        return found

    def bus_segments(self):
        """(row, index) -> [(net, x1, x2)] of the met5 bus over an active row.
        Every column carries one net on each bus, so each bottom-plate track
        crosses one P-side and one N-side bus a row. A net runs from one of
        its units up to the gap before the next net's first unit; summing
        runs at the array edge go on to their strap, and the others stop
        half a gap into the outer gap, where a jumper or strap may land."""
        if self.seam is not None:
            return self._split_segments()
        found = {}
        via_half = tech.CONTACT["via4"] / 2 + 0.12
        left_strap = self.origin(0, 0)[0] + (self.unit + STRAP_WIDTH) / 2
        right_strap = self.origin(self.ring_columns - 1, 0)[0] + (self.unit - STRAP_WIDTH) / 2
        for r in range(self.rows):
            for index in (0, 1):
                owners = [(c, self.sites[(c, r)].top) for c in range(self.columns)
                          if self.bus_index(self.sites[(c, r)].top) == index]
                if not owners:
                    continue
                runs = []
                for c, net in owners:
                    if runs and runs[-1][0] == net:
                        runs[-1][2] = c
                    else:
                        runs.append([net, c, c])
                pieces = []
                for number, (net, first, last) in enumerate(runs):
                    stop = self.columns - 1 if number == len(runs) - 1 else runs[number + 1][1] - 1
                    # the cut lies in the gap just before the next owner
                    x1 = self.origin(first + 1, 0)[0] if number else self.gap_x(0) - via_half
                    x2 = self.origin(stop + 1, 0)[0] + self.unit if number < len(runs) - 1 \
                        else self.gap_x(self.columns) + via_half
                    if number == 0 and index == 0 and net == self.summing[0]:
                        x1 = left_strap - STRAP_WIDTH
                    if number == len(runs) - 1 and index == 1 and net == self.summing[1]:
                        x2 = right_strap + STRAP_WIDTH
                    pieces.append((net, round(x1, 3), round(x2, 3)))
                found[(r, index)] = pieces
        return found

    def bus_links(self, segments):
        """(net, x, y1, y2, via rows, index) of each met4 link. Every gap
        beside a unit on a top bus holds one line, TOPP and TOPN in turn, so
        each such unit has one line of each side next to it and its bottom
        plate couples to its own side's top bus as every other unit's does.
        A summing run that cannot reach its strap takes a jumper to the same
        bus of the next row toward the array edge."""
        if self.seam is not None:
            return self._split_links(segments)
        links = []
        for gap in range(self.columns + 1) if self.tops else ():
            net = self.tops[(gap + 1) % 2]
            index = self.bus_index(net)
            neighbours = [r for r in range(self.rows) for c in (gap - 1, gap)
                          if 0 <= c < self.columns and self.sites[(c, r)].top in self.tops]
            if neighbours:
                links.append(self._line(net, gap, neighbours, index, segments))
        for (r, index), pieces in segments.items():
            net = self.summing[index]
            for number, (name, x1, x2) in enumerate(pieces):
                strapped = (index == 0 and number == 0) or (index == 1 and number == len(pieces) - 1)
                if name != net or strapped:
                    continue
                toward = r - 1 if r < self.rows / 2 else r + 1
                x = self.gap_x(0) if index == 1 else self.gap_x(self.columns)
                if not x1 < x < x2:
                    x = self.gap_x(self.columns) if x == self.gap_x(0) else self.gap_x(0)
                target = segments.get((toward, index), [])
                if not (x1 < x < x2 and any(n == net and a < x < b for n, a, b in target)):
                    raise LayoutError(f"row {r}: a {net} run reaches neither its strap nor the next row's bus")
                ys = [self.origin(0, row + 1)[1] + (2.5 if index == 0 else 7.5) for row in (r, toward)]
                half = tech.CONTACT["via4"] / 2
                links.append((net, x, round(min(ys) - half, 3), round(max(ys) + half, 3), sorted((r, toward)), index))
        return links

    def _split_links(self, segments):
        """A met4 line of the side's top net in every gap of that side
        beside one of its DAC units, so each DAC unit has a line of its own
        side on either hand."""
        links = []
        for side in (0, 1) if self.tops else ():
            net = self.tops[side]
            columns = self.side_columns(side)
            for gap in range(columns[0], columns[-1] + 2):
                neighbours = [r for r in range(self.rows) for c in (gap - 1, gap)
                              if c in columns and self.sites[(c, r)].top == net]
                if neighbours:
                    links.append(self._line(net, gap, neighbours, 1, segments))
        return links

    def _line(self, net, gap, neighbours, index, segments):
        """The met4 line of a top net in one gap, beside the rows of
        neighbours, with a via4 onto each of its buses that it crosses."""
        x = self.gap_x(gap)
        low = self.origin(0, min(neighbours) + 1)[1] - LINE_REACH
        high = self.origin(0, max(neighbours) + 1)[1] + self.unit + LINE_REACH
        rows = [r for r in sorted(set(neighbours))
                if any(name == net and x1 < x < x2 for name, x1, x2 in segments.get((r, index), []))]
        if not rows:
            raise LayoutError(f"gap {gap}: the {net} line crosses no {net} bus")
        return (net, x, round(low, 3), round(high, 3), rows, index)

    @property
    def ring_columns(self):
        return self.columns + 2

    @property
    def ring_rows(self):
        return self.rows + 2

    def layout(self):
        script = MagicScript(self.name)
        unit = self.unit
        margin = tech.RULES["capm.3"]
        via2 = tech.CONTACT["via2"]
        via3 = tech.CONTACT["via3"]
        via4 = tech.CONTACT["via4"]
        last_column = self.ring_columns - 1
        last_row = self.ring_rows - 1
        track_bottom = 0.0
        track_top = self.origin(0, last_row)[1] + unit
        bus_y = {net: self.bottom_bus(index) for index, net in enumerate(self.bottom_buses)}
        ground_band = self.ground_band

        def ring(c, r):
            return c in (0, last_column) or r in (0, last_row)

        # units
        for c in range(self.ring_columns):
            for r in range(self.ring_rows):
                x, y = self.origin(c, r)
                site = None if ring(c, r) else self.sites[(c - 1, r - 1)]
                net_bottom = self.ground if site is None else site.bottom
                net_top = self.ground if site is None else site.top
                script.rect("met3", x - margin, y - TAB, x + unit + margin, y + unit + margin, net_bottom)
                script.rect("capm", x, y, x + unit, y + unit, net_top)
                script.rect("capmc", x + CONTACT_IN, y + CONTACT_IN,
                            x + unit - CONTACT_IN, y + unit - CONTACT_IN, net_top)
                script.rect("met4", x + TOP_INSET, y + TOP_INSET,
                            x + unit - TOP_INSET, y + unit - TOP_INSET, net_top)
                if site is None:
                    continue

                # bottom plate down to its track
                tx = self.track_x(c, site.track)
                script.rect("via2", tx - via2 / 2, y - 0.46, tx + via2 / 2, y - 0.46 + via2, net_bottom)

                # top plate up to its bus, or down to the bottom plate
                if self.bus_index(site.top) is not None:
                    centre = y + (2.5 if self.bus_index(site.top) == 0 else 7.5)
                    script.rect("via4", x + unit / 2 - via4 / 2, centre - via4 / 2,
                                x + unit / 2 + via4 / 2, centre + via4 / 2, net_top)
                else:
                    vx = self.track_x(c, (site.track + 2) % self.tracks)
                    script.rect("met4", vx - 0.4, y - TAB, vx + 0.4, y + TOP_INSET + 0.2, net_top)
                    script.rect("via3", vx - via3 / 2, y - 0.55, vx + via3 / 2, y - 0.55 + via3, net_top)

        # ring bridges in met3 and met4, with a via3 in each gap
        for c in range(self.ring_columns):
            for r in range(self.ring_rows):
                if not ring(c, r):
                    continue
                x, y = self.origin(c, r)
                if c < last_column and ring(c + 1, r) and r in (0, last_row):
                    gap_x1, gap_x2 = x + unit + margin, x + self.pitch_x - margin
                    script.rect("met3", gap_x1, y - TAB, gap_x2, y + unit + margin, self.ground)
                    script.rect("met4", x + unit - TOP_INSET, y + TOP_INSET,
                                x + self.pitch_x + TOP_INSET, y + unit - TOP_INSET, self.ground)
                    mid = (gap_x1 + gap_x2) / 2
                    script.rect("via3", mid - via3 / 2, y + unit / 2 - via3 / 2,
                                mid + via3 / 2, y + unit / 2 + via3 / 2, self.ground)
                if r < last_row and ring(c, r + 1) and c in (0, last_column):
                    gap_y1, gap_y2 = y + unit + margin, y + self.pitch_y - TAB
                    script.rect("met3", x - margin, gap_y1, x + unit + margin, gap_y2, self.ground)
                    script.rect("met4", x + TOP_INSET, y + unit - TOP_INSET,
                                x + unit - TOP_INSET, y + self.pitch_y + TOP_INSET, self.ground)
                    mid = (gap_y1 + gap_y2) / 2
                    script.rect("via3", x + unit / 2 - via3 / 2, mid - via3 / 2,
                                x + unit / 2 + via3 / 2, mid + via3 / 2, self.ground)

        # met2 tracks, one length for all
        for c in range(self.ring_columns):
            for k in range(self.tracks):
                net = self.ground if c in (0, last_column) else self.track_net(c - 1, k)
                tx = self.track_x(c, k)
                script.rect("met2", tx - TRACK_WIDTH / 2, track_bottom,
                            tx + TRACK_WIDTH / 2, track_top, net)

        # bottom buses and the ground band
        left, _ = self.origin(0, 0)
        right = self.origin(last_column, 0)[0] + unit
        script.rect("met3", left - margin, ground_band[0], right + margin, ground_band[1], self.ground)
        for net, (y1, y2) in bus_y.items():
            x1, x2 = self.bottom_bus_span(net)
            script.rect("met3", x1, y1, x2, y2, net)
        for c in range(self.ring_columns):
            for k in range(self.tracks):
                net = self.ground if c in (0, last_column) else self.track_net(c - 1, k)
                band = ground_band if net == self.ground else bus_y.get(net)
                if band is None:
                    continue
                tx = self.track_x(c, k)
                centre = (band[0] + band[1]) / 2
                script.rect("via2", tx - via2 / 2, centre - via2 / 2, tx + via2 / 2, centre + via2 / 2, net)

        # met5 buses, two a row, cut where the top-plate net changes
        strap = {}
        for index, net in enumerate(self.summing):
            column = 0 if index == 0 else last_column
            x, _ = self.origin(column, 0)
            strap[net] = (x + (unit - STRAP_WIDTH) / 2, x + (unit + STRAP_WIDTH) / 2)
        segments = self.bus_segments()
        for (r, index), runs in segments.items():
            _, y = self.origin(0, r + 1)
            bottom = y + (1.5 if index == 0 else 6.5)
            for net, x1, x2 in runs:
                script.rect("met5", x1, bottom, x2, bottom + BUS_HEIGHT, net)
        for net in self.summing:
            offset = 1.5 if self.bus_index(net) == 0 else 6.5
            low = self.origin(0, 1)[1] + offset
            high = self.origin(0, last_row - 1)[1] + offset + BUS_HEIGHT
            script.rect("met5", strap[net][0], low, strap[net][1], high, net)

        # met4 lines of the top buses and jumpers of cut-off summing runs
        links = self.bus_links(segments)
        for net, x, y1, y2, rows, index in links:
            script.rect("met4", x - via4 / 2, y1, x + via4 / 2, y2, net)
            for r in rows:
                centre = self.origin(0, r + 1)[1] + (2.5 if index == 0 else 7.5)
                script.rect("via4", x - via4 / 2, centre - via4 / 2, x + via4 / 2, centre + via4 / 2, net)

        # ports
        for c in range(1, last_column):
            for k in range(self.tracks):
                net = self.track_net(c - 1, k)
                if net in self.bottom_buses or net == self.ground:
                    continue
                tx = self.track_x(c, k)
                script.label(net, "met2", tx - TRACK_WIDTH / 2, track_bottom,
                             tx + TRACK_WIDTH / 2, track_bottom + 0.4)
        for net in self.summing:
            x1, x2 = strap[net]
            y = self.origin(0, self.ring_rows // 2)[1] + (1.5 if self.bus_index(net) == 0 else 6.5)
            script.label(net, "met5", x1, y, x2, y + BUS_HEIGHT)
        for net in self.tops:
            _, x, _, _, rows, index = next(link for link in links if link[0] == net)
            y = self.origin(0, rows[0] + 1)[1] + (2.5 if index == 0 else 7.5)
            script.label(net, "met4", x - via4 / 2, y - via4 / 2, x + via4 / 2, y + via4 / 2)
        for net, (y1, y2) in bus_y.items():
            x1, _ = self.bottom_bus_span(net)
            script.label(net, "met3", x1, y1, x1 + 1.0, y2)
        script.label(self.ground, "met3", left, ground_band[0], left + 1.0, ground_band[1])

        labelled = [label.text for label in script.labels]
        if self.ports and sorted(labelled) != sorted(self.ports):
            raise LayoutError(f"labelled ports {sorted(labelled)} differ from {sorted(self.ports)}")
        return script

    # ------------------------------------------------------------------
    # Schematic
    # ------------------------------------------------------------------

    def schematic(self):
        module = h.Module(name=self.name)
        for port in self.ports:
            setattr(module, port, h.Port())
        params = Sky130MimParams(w=self.unit, l=self.unit)

        def net(name):
            return getattr(module, name)

        for c in range(self.ring_columns):
            for r in range(self.ring_rows):
                inner = 0 < c < self.ring_columns - 1 and 0 < r < self.ring_rows - 1
                if inner:
                    site = self.sites[(c - 1, r - 1)]
                    top, bottom, kind = site.top, site.bottom, site.kind
                else:
                    top, bottom, kind = self.ground, self.ground, "dummy"
                device = MIM_M3(params)(p=net(top), n=net(bottom))
                setattr(module, f"c{kind}_{c}_{r}", device)
        return module
