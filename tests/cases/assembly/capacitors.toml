# MIM capacitors built alone, and parameters that mim_capacitor must refuse.
# Each refused case changes the parameters w = 4.0, l = 3.0, top = "plate_top"
# and bottom = "plate_bottom" by set and drop, and gives the text its error must hold.

# Each side at one end of the range that the primitive draws, 2 um to 30 um
# wide and 3 um to 30 um long
[sizes.narrow_tall]
w = 2.0
l = 30.0

[sizes.wide_short]
w = 30.0
l = 3.0

[sizes.shortest]
w = 4.0
l = 3.0

[[refused]]
case = "width just under the range"
set = { w = 1.99 }
error = "w, l: width 1.99 um is outside 2 um to 30 um"

[[refused]]
case = "width just over the range"
set = { w = 30.01 }
error = "w, l: width 30.01 um is outside 2 um to 30 um"

[[refused]]
case = "length just under the plate exits"
set = { l = 2.99 }
error = "l: 2.99 um is below the 3 um that the two plate exits need"

[[refused]]
case = "shortest length of the kit"
set = { l = 2.0 }
error = "l: 2 um is below the 3 um that the two plate exits need"

[[refused]]
case = "length just under the range"
set = { l = 1.99 }
error = "w, l: length 1.99 um is outside 2 um to 30 um"

[[refused]]
case = "length just over the range"
set = { l = 30.01 }
error = "w, l: length 30.01 um is outside 2 um to 30 um"

[[refused]]
case = "zero width"
set = { w = 0.0 }
error = "w, l: width must be above zero, not 0.0"

[[refused]]
case = "zero length"
set = { l = 0.0 }
error = "w, l: length must be above zero, not 0.0"

[[refused]]
case = "width not a number"
set = { w = nan }
error = "w, l: width must be a finite number, not nan"

[[refused]]
case = "length not a number"
set = { l = nan }
error = "w, l: length must be a finite number, not nan"

[[refused]]
case = "infinite width"
set = { w = inf }
error = "w, l: width must be a finite number, not inf"

[[refused]]
case = "negative infinite length"
set = { l = -inf }
error = "w, l: length must be a finite number, not -inf"

[[refused]]
case = "width as text"
set = { w = "4.0" }
error = "w, l: width must be a number, not '4.0'"

[[refused]]
case = "width off the grid"
set = { w = 4.005 }
error = "w, l: width of 4.005 um is not a multiple of 0.01 um"

[[refused]]
case = "top net with a space"
set = { top = "plate top" }
error = "top: net name 'plate top' has characters that a label cannot hold"

[[refused]]
case = "empty bottom net"
set = { bottom = "" }
error = "bottom: net name '' has characters that a label cannot hold"

[[refused]]
case = "both plates on one net"
set = { bottom = "plate_top" }
error = "top, bottom: both plates are on plate_top"

[[refused]]
case = "bottom net missing"
drop = ["bottom"]
error = "missing capacitor parameters: bottom"

[[refused]]
case = "every parameter missing"
drop = ["w", "l", "top", "bottom"]
error = "missing capacitor parameters: w, l, top, bottom"

[[refused]]
case = "unknown parameter"
set = { units = 2 }
error = "unknown capacitor parameters: units"
