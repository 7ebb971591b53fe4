* ----------------------------------------------------------------------
* charge_point.sp    Input charge of one pin and edge
* ----------------------------------------------------------------------
* point ${ID}: ${ARC} input ${EDGE}, slew ${SLEW} ps, four inv_1 loads
echo "kwbegin ${ID} ${NEXT} ${EDGE}"
${DRIVES}
destroy all
tran ${STEP} ${STOP} 0 ${STEP}
meas tran kw_q integ i(vin_${INPUT}) from=${T_START} to=${T_END}
echo "kwcharge ${ID} $&kw_q"
