* ----------------------------------------------------------------------
* chain_run.sp    Stage and path delays for one input edge
* ----------------------------------------------------------------------
* run ${ID}: input ${EDGE}, slew ${SLEW} ps
echo "kwbegin ${ID} ${NEXT} ${EDGE}"
alter @vin[pwl] = ${RAMP}
set kw_ok = 0
${ATTEMPTS}
if $kw_ok = 1
  meas tran kw_d trig v(${INPUT}) val=${VMID} cross=1 targ v(${OUTPUT}) val=${VMID} cross=1
${STAGES}
  echo "kwchain ${ID} $&kw_d ${VALUES}"
else
  echo "kwunsettled ${ID} $&kw_vend"
end
