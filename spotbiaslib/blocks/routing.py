"""Channel routing: met2 stubs from the terminals to one met3 track per net, met2 risers beside."""

from spotbiaslib.primitives.drawing import Box, ParameterError
from spotbiaslib.primitives.mos import SNAP_MARGIN
from spotbiaslib.tech.rules import rule, snap

STUB = snap(rule("via2.1a") + 2 * rule("via2.4"))
TRACK = snap(rule("via2.1a") + 2 * rule("m3.4"))
TRACK_PITCH = snap(TRACK + rule("m3.2") + SNAP_MARGIN)
STUB_PITCH = snap(STUB + rule("m2.2") + SNAP_MARGIN)
# first track centre beyond the landings that feed the channel
TRACK_START = 0.45
# a stub runs this far past the centre of its via1 and of its via2
PAST_VIA1 = snap(rule("via.1a") / 2 + rule("m2.5"))
PAST_VIA2 = snap(rule("via2.1a") / 2 + rule("via2.4a"))
# a track runs this far past the centre of its last via2
PAST_TRACK_VIA = snap(rule("via2.1a") / 2 + rule("m3.4"))
# shortest track, for the met3 area rule
TRACK_MIN = snap(rule("m3.6") / TRACK + 0.1)


def via2(drawing, x, y):
    half = rule("via2.1a") / 2
    drawing.rect("via2", Box(x - half, y - half, x + half, y + half))


class Channel:
    """Horizontal met3 tracks, one for each net, stacked up or down from a base line."""

    def __init__(self, nets, base, upward):
        step = TRACK_PITCH if upward else -TRACK_PITCH
        start = base + (TRACK_START if upward else -TRACK_START)
        self.tracks = {net: snap(start + i * step) for i, net in enumerate(dict.fromkeys(nets))}
        self.stubs = []

    def connect(self, terminal):
        if terminal.net not in self.tracks:
            raise ParameterError(f"net {terminal.net} has no track in this channel")
        self.stubs.append(terminal)

    @property
    def low(self):
        return min(self.tracks.values())

    @property
    def high(self):
        return max(self.tracks.values())


class Router:
    """Stubs, tracks and risers of a set of channels.

    Every net of more than one channel gets a riser at its x in the riser zone, which the
    caller keeps clear of every ring and stub; each track runs from its riser (or from its
    edge, for a port) to its farthest stub."""

    def __init__(self, drawing, channels):
        self.drawing = drawing
        self.channels = channels
        self.stubs = []          # met2 boxes with their nets

    def nets(self):
        found = {}
        for index, channel in enumerate(self.channels):
            for net in channel.tracks:
                found.setdefault(net, []).append(index)
        return found

    def draw_stubs(self):
        for channel in self.channels:
            for terminal in channel.stubs:
                y = channel.tracks[terminal.net]
                low = min(terminal.y - PAST_VIA1, y - PAST_VIA2)
                high = max(terminal.y + PAST_VIA1, y + PAST_VIA2)
                box = Box(terminal.x - STUB / 2, low, terminal.x + STUB / 2, high)
                self._claim(box, terminal.net)
                self.drawing.rect("met2", box)
                via2(self.drawing, terminal.x, y)

    def _claim(self, box, net):
        space = rule("m2.2") - 1e-6
        for other, owner in self.stubs:
            if owner != net and (box.x0 < other.x1 + space and other.x0 < box.x1 + space
                                 and box.y0 < other.y1 + space and other.y0 < box.y1 + space):
                raise ParameterError(f"met2 of {net} at {box.as_list()} is closer than m2.2 to "
                                     f"met2 of {owner} at {other.as_list()}")
        self.stubs.append((box, net))

    def draw_risers(self, zone_x1, first=()):
        """Risers right to left from zone_x1, the nets in first nearest; returns their x."""
        shared = [net for net, channels in self.nets().items() if len(channels) > 1]
        order = [net for net in first if net in shared] + [net for net in shared
                                                          if net not in first]
        risers = {}
        for i, net in enumerate(order):
            x = snap(zone_x1 - STUB / 2 - i * STUB_PITCH)
            ys = [self.channels[index].tracks[net] for index in self.nets()[net]]
            box = Box(x - STUB / 2, min(ys) - PAST_VIA2, x + STUB / 2, max(ys) + PAST_VIA2)
            self._claim(box, net)
            self.drawing.rect("met2", box)
            for y in ys:
                via2(self.drawing, x, y)
            risers[net] = x
        return risers

    def draw_tracks(self, risers, edge, ports):
        """Tracks from their riser, or from edge for the first track of a port, to their farthest
        stub; returns the met3 box of every track by (channel index, net)."""
        tracks = {}
        labelled = set()
        for index, channel in enumerate(self.channels):
            for net, y in channel.tracks.items():
                xs = [terminal.x for terminal in channel.stubs if terminal.net == net]
                if net in risers:
                    xs.append(risers[net])
                if not xs:
                    raise ParameterError(f"track {net} has neither stub nor riser")
                x0 = min(xs) - PAST_TRACK_VIA
                if net in ports and net not in labelled:
                    x0 = edge
                    labelled.add(net)
                x1 = max(max(xs) + PAST_TRACK_VIA, x0 + TRACK_MIN)
                tracks[index, net] = self.drawing.rect(
                    "met3", Box(x0, y - TRACK / 2, x1, y + TRACK / 2))
        return tracks
