* ----------------------------------------------------------------------
* settle_attempt.sp    One transient run of the settle rule
* ----------------------------------------------------------------------
if $kw_ok = 0
  destroy all
  tran ${STEP} ${STOP} 0 ${STEP}
  let kw_target = ${VDD} * (v(${OUTPUT})[0] lt ${VHALF})
  let kw_vend = v(${OUTPUT})[length(v(${OUTPUT})) - 1]
  if abs(kw_vend - kw_target) le ${BAND}
    set kw_ok = 1
  end
end
