# Unit fingers in um. units counts the fingers of one device.

[unit]
kind = "pfet"
w = 2.5
l = 20.0
units = 1

[cascode]
kind = "pfet"
w = 2.5
l = 2.0
units = 1

# units of each bit and of the reference
[weights]
bits = [1, 2, 4]
reference = 2

[cascode_diode]
kind = "pfet"
w = 1.5
l = 4.0
units = 1
