* a subcircuit instance with no kit model
.subckt no_model inp out vdd vss
xbuffer inp out vdd vss buffer
.ends no_model
