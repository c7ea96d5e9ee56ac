# ------------------------------------------------------------------------------
# vias.py : cut arrays and via stacks on a kit's conductor stack
# ------------------------------------------------------------------------------
# The stack is the kit file's one statement of it, [layoutcheck] stack: steps of
# (lower metal, cut, upper metal) from the first metal up, which the own layout
# check reads too.

from howlsize.layout.geometry import LayoutError, grow


def stack_of(kit):
    """The kit's metals from the first up, and the cut between each two."""
    steps = kit.get("layoutcheck", {}).get("stack")
    if not steps or any(len(step) != 3 for step in steps):
        raise LayoutError(f"kit {kit.get('name')} gives no [layoutcheck] stack of (lower, cut, upper) steps")
    metals = [steps[0][0]]
    for lower, _, upper in steps:
        if lower != metals[-1]:
            raise LayoutError(f"kit {kit.get('name')}: the [layoutcheck] stack breaks between {metals[-1]} and {lower}")
        metals.append(upper)
    return tuple(metals), {(lower, upper): cut for lower, cut, upper in steps}


def cut_rules(rules, cut):
    return rules[f"{cut}_size"], rules[f"{cut}_space"], rules[f"{cut}_end"]


def via(sheet, lower, upper, area, margin_x=None, margin_y=None):
    """Cuts between two adjacent layers over area, the metal already drawn; margins default to the end enclosure."""
    _, cuts = stack_of(sheet.kit)
    if (lower, upper) not in cuts:
        raise LayoutError(f"no via joins {lower} to {upper}")
    cut = cuts[(lower, upper)]
    size, space, end = cut_rules(sheet.rules, cut)
    margin_x = end if margin_x is None else margin_x
    return sheet.cuts(cut, area, size, space, margin_x, end if margin_y is None else margin_y)


def via_stack(sheet, box, lower=None, upper=None):
    """Metal on every layer from lower to upper over box (default the whole stack), with cut arrays
    between them; a metal whose kit rules give a least width ({name}_width) must get it."""
    metals, _ = stack_of(sheet.kit)
    lower, upper = lower or metals[0], upper or metals[-1]
    if lower not in metals or upper not in metals:
        raise LayoutError(f"a via stack runs on {', '.join(metals)}, not from {lower} to {upper}")
    first, last = metals.index(lower), metals.index(upper)
    if last <= first:
        raise LayoutError(f"a via stack runs upward, not from {lower} to {upper}")
    for name in metals[first:last + 1]:
        least = sheet.rules.get(f"{name}_width")
        if least is not None and min(box[2] - box[0], box[3] - box[1]) < least - 1e-9:
            raise LayoutError(f"via stack {box} is narrower than {name}'s {least} um")
    for name in metals[first:last + 1]:
        sheet.box(name, *box)
    return sum(via(sheet, below, above, box) for below, above in zip(metals[first:last], metals[first + 1:last + 1]))


def router_fences(sheet, mims):
    """Boxes the router keeps clear beside the MIMs: met3 keeps the distance from capm that a tank
    bar's stack must, wider than the metal space."""
    rules = sheet.rules
    fence = rules["capm_met3_space"] - rules["met3_space_wide"]
    return [("met3", grow(cap["capm"], fence)) for cap in mims]
