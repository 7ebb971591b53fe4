* ----------------------------------------------------------------------
* delay_point.sp    Delay and output slew of one point
* ----------------------------------------------------------------------
* point ${ID}: ${ARC} input ${EDGE}, slew ${SLEW} ps, load ${LOAD} fF
echo "kwbegin ${ID} ${NEXT} ${EDGE}"
${DRIVES}
alter @cl_${OUTPUT}[capacitance] = ${LOAD}f
set kw_ok = 0
${ATTEMPTS}
if $kw_ok = 1
  meas tran kw_d trig v(${INPUT}) val=${VIN_MID} cross=1 targ v(${OUTPUT}) val=${VOUT_MID} cross=1
  meas tran kw_s trig v(${OUTPUT}) val=${VSLEW_LOW} cross=1 targ v(${OUTPUT}) val=${VSLEW_HIGH} cross=1
  let kw_v0 = v(${OUTPUT})[0]
  echo "kwpoint ${ID} $&kw_d $&kw_s $&kw_v0 $&kw_vend"
else
  echo "kwunsettled ${ID} $&kw_vend"
end
