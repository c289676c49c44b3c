from ..tech import RuleError

TRACK = 0.4
TRACK_GAP = 0.3
PITCH = round(TRACK + TRACK_GAP, 3)
MARGIN = 0.3


def net_name(owner, field, value):
    if not isinstance(value, str) or not value.isidentifier():
        raise RuleError(f"{owner}: {field} must be a net name, not {value!r}")
    return value
