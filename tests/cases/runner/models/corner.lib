* ----------------------------------------------------------------------
* corner.lib    Library with two corners and a shared section
* ----------------------------------------------------------------------

.LIB typical
.include params/typical.spice
.lib corner.lib shared
.endl typical

.lib slow
.inc 'params/slow.spice'
.lib corner.lib shared
.endl slow

.lib shared
.param rload = {rbase * 2}
.endl shared
