"""no_tables layout, whose column and trunk tables are missing"""

CELL = "no_tables"
PORTS = {"a": ("inout", "signal"), "b": ("inout", "signal")}
GROUPS = {"cap": {"capacitor": "cap"}}
