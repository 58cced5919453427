"""Hierarchical net names"""

import dataclasses

# ext2spice joins instance names and a label with a slash when it flattens a
# hierarchical extraction, and the check names nets the same way
SEPARATOR = "/"

# Magic's flatten joins them with a dot instead
FLATTENED = "."


class NamingError(ValueError):
    """A name that matches no net, or more than one."""


def path_of(words):
    return SEPARATOR.join(words)


def leaf(name):
    return name.rsplit(SEPARATOR, 1)[-1]


def depth(name):
    return name.count(SEPARATOR)


def shown(names):
    """The name that a net is shown by: its own label in the top cell, else its shortest path."""
    return min(names, key=lambda name: (depth(name), name))


@dataclasses.dataclass
class Names:
    """Every name of every net, as {net key: set of names}."""
    nets: dict

    def shown(self, net):
        return shown(self.nets[net])

    def matches(self, name):
        """The nets that name matches, in the order of their shown names.

        A path matches the net that carries it exactly. A plain name matches
        the top cell's net of that label, or else every net that holds it as
        the last part of a path.
        """
        found = [net for net, names in self.nets.items() if name in names]
        if not found and SEPARATOR not in name:
            found = [net for net, names in self.nets.items() if any(leaf(each) == name for each in names)]
        return sorted(found, key=self.shown)

    def find(self, name, what):
        """The one net that name matches; raises NamingError for none or several."""
        found = self.matches(name)
        if not found:
            raise NamingError(f"{what}: {name} names no net of the layout")
        if len(found) > 1:
            listed = ", ".join(self.shown(net) for net in found[:8])
            more = f" and {len(found) - 8} more" if len(found) > 8 else ""
            raise NamingError(f"{what}: {name} matches {len(found)} nets ({listed}{more}); "
                              f"name one by its path")
        return found[0]
