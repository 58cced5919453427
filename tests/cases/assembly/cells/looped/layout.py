"""looped layout, a cell that places itself"""

CELL = "looped"
PORTS = {"a": ("inout", "signal"), "b": ("inout", "signal")}
GROUPS = {"inner": {"cell": "inner"}, "cap": {"capacitor": "cap"}}
LEFT = ["inner"]
RIGHT = ["cap"]
TRUNKS = ["a", "b"]
