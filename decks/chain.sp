* kornerwatch chain ${TOP} at ${CONDITION}, input slew ${SLEW} ps
* ----------------------------------------------------------------------
* chain.sp    Deck of a timed chain, one run an input edge
* ----------------------------------------------------------------------
${MODELS}
.temp ${TEMP}
.option reltol=${RELTOL} method=${METHOD}

* cells of the netlist
${SUBCKTS}

* supplies and input ramp
VDD vpwr 0 ${VDD}
VSS vgnd 0 0
VIN ${INPUT} 0 pwl(0 0 1n 0)

* netlist, side inputs tied to the rails
${INSTANCES}

.control
${RUNS}
echo "kwdone ${COUNT} ${VDD} ${FIRST}"
.endc
.end
