# ==============================================================================
# lustick/place.py : column positions from the spacing rules
# ==============================================================================

from lustick.geometry import snap
from lustick.tables import SPACING, pair_spacing
from lustick.template import CompileError, next_m2_track


def rule_between(a, b):
    """Spacing rule that holds shapes A and B apart, or None."""
    if a.layer == b.layer:
        if a.layer == "GatPoly" and a.owner is not None and a.owner == b.owner and a.net == b.net and a.c0 == b.c0:
            return None
        return SPACING.get(a.layer)
    rule = pair_spacing(a.layer, b.layer)
    if rule == "Cnt.f":
        contact = a if a.layer == "Cont" else b
        return rule if contact.tag == "diff" else None
    if rule == "Gat.d":
        poly = a if a.layer == "GatPoly" else b
        active = b if poly is a else a
        return None if poly.owner == active.owner else rule
    return rule


def place(shapes, count, rules, band, aligned=(), names=None):
    """x of each column, left to right, and the rule that set it.

    A column in ALIGNED is moved right onto the next Metal2 track, because its
    Metal2 or pin must lie on one.
    """
    r = rules.dbu
    names = names or [str(c) for c in range(count)]
    constraints = {j: [] for j in range(count)}
    for i, a in enumerate(shapes):
        for b in shapes[i + 1:]:
            rule = rule_between(a, b)
            if rule is None:
                continue
            space = r(rule)
            gap = max(a.y0, b.y0) - min(a.y1, b.y1)
            if gap >= space:
                continue
            if a.c1 < b.c0:
                first, second = a, b
            elif b.c1 < a.c0:
                first, second = b, a
            else:
                if a.layer != b.layer or a.net == b.net:
                    continue
                raise CompileError(f"{a.layer} of {a.net} and {b.net} closer than {rule} in column "
                                   f"{names[max(a.c0, b.c0)]} ({a.y0}..{a.y1} and {b.y0}..{b.y1} nm)")
            value = space + first.dx1 - second.dx0
            constraints[second.c0].append((first.c1, value, rule, (first.layer, second.layer)))

    x = [0] * count
    binding = [None] * count
    for j in range(count):
        best = max([band - s.dx0 for s in shapes if s.c0 == j] + [x[j - 1] if j else band])
        why = None
        for i, value, rule, layers in constraints[j]:
            if x[i] + value > best:
                best, why = x[i] + value, (i, rule, layers, value)
            elif x[i] + value == best and why is None:
                why = (i, rule, layers, value)
        x[j] = snap(best, r("grid"))
        if j in aligned:
            x[j] = next_m2_track(x[j])
        binding[j] = why
    return x, binding
