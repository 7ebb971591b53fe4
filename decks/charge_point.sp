* ----------------------------------------------------------------------
* charge_point.sp    Input charge of one pin and edge
* ----------------------------------------------------------------------
* point ${ID}: ${ARC} input ${EDGE}, slew ${SLEW} ps, ${DRIVER}, four inv_1 loads
echo "kwbegin ${ID} ${NEXT} ${EDGE}"
${DRIVES}
set kw_ok = 0
${ATTEMPTS}
if $kw_ok = 1
  let kw_input_end = v(${INPUT})[length(v(${INPUT})) - 1]
  if abs(kw_input_end - ${VIN_END}) gt ${BAND}
    set kw_ok = 0
  end
end
if $kw_ok = 1
  meas tran kw_q integ i(vin_${INPUT}) from=${T_START}
  echo "kwcharge ${ID} $&kw_q"
else
  echo "kwunsettled ${ID} $&kw_vend"
end
