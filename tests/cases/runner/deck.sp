* runner cache case
* ----------------------------------------------------------------------
* deck.sp    Deck that calls a library section with a nested include
* ----------------------------------------------------------------------
.lib "models/corner.lib" typical

vdd vdd 0 1.8
r1 vdd 0 {rload}
.op

.end
