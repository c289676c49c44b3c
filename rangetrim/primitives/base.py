from dataclasses import dataclass, field, fields

from ..draw import new_layout
from ..lef import write_lef
from ..tech import KIT, RuleError, check_kit


@dataclass(frozen=True)
class Primitive:
    kit: str = field(default=KIT, kw_only=True)

    def __post_init__(self):
        check_kit(self.kit)
        for item in fields(self):
            if getattr(self, item.name) is None:
                raise RuleError(f"{type(self).__name__}: {item.name} is missing")
        self.check()

    def check(self):
        raise NotImplementedError

    @property
    def name(self):
        raise NotImplementedError

    def ports(self):
        raise NotImplementedError

    def devices(self, prefix, nets):
        """Device lines of the kit, with the primitive's ports mapped to nets."""
        raise NotImplementedError

    def spice(self):
        nets = {port: port for port in self.ports()}
        body = "\n".join(self.devices("", nets))
        return f".subckt {self.name} {' '.join(self.ports())}\n{body}\n.ends {self.name}\n"

    def lef(self):
        layout = new_layout()
        return write_lef(self.draw(layout), self.ports())


class Assembly(Primitive):
    """A primitive made of blocks, whose blocks() gives (tag, block, {block port: net})."""

    def blocks(self):
        raise NotImplementedError

    def devices(self, prefix, nets):
        lines = []
        for tag, block, mapping in self.blocks():
            inner = {port: nets.get(net, prefix + net) for port, net in mapping.items()}
            lines += block.devices(prefix + tag, inner)
        return lines
