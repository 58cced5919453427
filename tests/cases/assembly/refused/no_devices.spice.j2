* a subcircuit with nothing in it
.subckt no_devices inp out
.ends no_devices
