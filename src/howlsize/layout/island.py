# ------------------------------------------------------------------------------
# island.py : the plan of one MOS island, shared by every kit's drawing
# ------------------------------------------------------------------------------

from howlsize.layout.geometry import LayoutError


class IslandPlan:
    """One run of diffusion: sds[i] and gates[k] as (net, fingers under one contact).

    With ends=2 every pair of fingers is contacted at both ends, and the drain
    between them, boxed in by the two gate straps, leaves on met3. A kit's
    drawing subclasses this plan with its own span and draw.
    """

    def __init__(self, kind, width, length, sds, gates, sd_dirs, gate_dir="down", name="", ends=1, owners=None):
        label = name or f"{kind} island"
        if kind not in ("nmos", "pmos"):
            raise LayoutError(f"{label}: kind is nmos or pmos, not {kind!r}")
        if sum(count for _, count in gates) + 1 != len(sds) or len(sd_dirs) != len(sds):
            raise LayoutError(f"{label}: {len(sds)} diffusion columns do not fit {len(gates)} gate groups")
        if any(count not in (1, 2) for _, count in gates):
            raise LayoutError(f"{label}: a gate contact joins one or two fingers")
        if ends not in (1, 2):
            raise LayoutError(f"{label}: gates are contacted at one or both ends, not {ends!r}")
        if gate_dir not in ("up", "down") or any(direction not in ("up", "down") for direction in sd_dirs):
            raise LayoutError(f"{label}: terminals leave up or down")
        self.kind, self.width, self.length, self.name = kind, width, length, name
        self.sds, self.gates, self.sd_dirs, self.gate_dir = list(sds), list(gates), list(sd_dirs), gate_dir
        self.ends, self.label = ends, label
        # the device each finger belongs to, left to right, for the layout's record
        self.owners = list(owners) if owners is not None else [name] * len(self.fingers())
        if len(self.owners) != len(self.fingers()):
            raise LayoutError(f"{label}: {len(self.owners)} finger owners for {len(self.fingers())} fingers")

    def fingers(self):
        return [net for net, count in self.gates for _ in range(count)]

    def far_side(self):
        return "up" if self.gate_dir == "down" else "down"

    def boxed(self):
        """Diffusion columns shut in by the gate straps of a pair contacted at both ends."""
        found, index = set(), 0
        for _, count in self.gates:
            if count == 2 and self.ends == 2:
                found.add(index + 1)
            index += count
        return found

    def nets(self):
        found = {"up": set(), "down": set()}
        for net, direction in zip(self.sds, self.sd_dirs):
            found[direction].add(net)
        for net, count in self.gates:
            found[self.gate_dir].add(net)
            if count == 2 and self.ends == 2:
                found[self.far_side()].add(net)
        return found
