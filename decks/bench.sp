* kornerwatch ${BENCH} bench of ${CELL} at ${CONDITION}
* ----------------------------------------------------------------------
* bench.sp    Deck around one cell, swept point by point
* ----------------------------------------------------------------------
${MODELS}
.temp ${TEMP}
.option reltol=${RELTOL} method=${METHOD}

* cell under test
${SUBCKT}

* supplies and drivers
VDD vpwr 0 ${VDD}
VSS vgnd 0 0
${SOURCES}

XDUT ${PORTS} ${CELL}

* output loads
${LOADS}

.control
${POINTS}
echo "kwdone ${COUNT} ${VDD} ${FIRST}"
.endc
.end
